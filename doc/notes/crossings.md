# Crossings of the ranges

The sign-off corners pair slow devices with the hot end and fast devices with the cold end. The specification also asks that each block's shortest bench runs once, outside CI, where its ranges cross the other way. `make crossings` does this. It runs each bench through `signoff sim` with the configuration `benches/crossings.toml`, which includes the project's sign-off configuration (and so the locked limits) and adds four corners of its own. It is kept outside `signoff/` so that CI does not run it whole.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |

| Bench | Block | What it runs |
|---|---|---|
| `bias` | bias | the bias bench (supply ramp, enable off and on, diode loads) |
| `pfd` | detector | the detector bench (lock window and dead zone) |
| `divider` | divider chain | the divider's highest input frequency (`benches/divider.py`), whose margin is taken over the oscillator's highest frequency at the same crossing |
| `osc_ends` | oscillator | bands 0 and 15 from rest at vtune 0.4 and 1.3 V, the ends of the window |
| `pump_crossing` | detector, pump and filter | the pump bench |

The oscillator runs of `osc_ends` and `pump_crossing` start from an operating point taken at their own crossing, because the oscillator bench's tt start state needed gmin stepping at ss, -40 C. Their decks must still converge without stepping, as in the oscillator bench.

`benches/crossings.py` judges each figure against the row of the same figure in the locked limits and the project's own rows, writes the table to `build/crossings/crossings.md` and keeps each run's log there. It exits non-zero when a run gives no figures or a row is not measured, and a miss is recorded without stopping the run. The oscillator rows that need every band (band_overlap, mode_errors, supply_spur) and the mismatch row of the pump are not run here.

## Results

These figures come from the schematics with the bandgap bias that was tried and not taken (see the design note on the bias current over the whole range), and with the oscillator as it stood before the third inverse class-D attempt. They are not the landed design's figures, and `make crossings` has not been run on the landed design yet. The bias, detector, divider and band-end rows come from one run of `make crossings`. That run still used the sign-off pump bench, which starts from the tt start state and stopped at ss_cold on an ngspice error in the first oscillator run of its band search. `pump_crossing` replaced it, and its rows come from `build/venv/bin/python benches/crossings.py run --corners ss_cold ff_hot_low --benches pump_crossing` and the same command at tt_rc_high and tt_rc_low, which is the pump part of `make crossings`. At tt_rc_high and tt_rc_low the sign-off pump bench had given the same offsets and spurs within 0.01 dB, and a charge gain at -0.1 ns of 0.841 at tt_rc_high. The divider's 7.99 GHz at tt_rc_high and tt_rc_low is the search ceiling, so those margins are lower bounds.

| Block | Crossing | Row | Figure | Limit | Result | Command |
|---|---|---|---|---|---|---|
| bias | ss_cold | bias_start | bias_start_us = 0.9393 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| bias | ss_cold | bias_current_low | bias_ib_min_ua = 17.08 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| bias | ss_cold | bias_current_high | bias_ib_max_ua = 17.15 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| bias | ff_hot_low | bias_start | bias_start_us = 0.7886 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| bias | ff_hot_low | bias_current_low | bias_ib_min_ua = 22.67 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| bias | ff_hot_low | bias_current_high | bias_ib_max_ua = 22.8 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| bias | tt_rc_high | bias_start | bias_start_us = 0.8283 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| bias | tt_rc_high | bias_current_low | bias_ib_min_ua = 17.23 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| bias | tt_rc_high | bias_current_high | bias_ib_max_ua = 17.3 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| bias | tt_rc_low | bias_start | bias_start_us = 0.845 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| bias | tt_rc_low | bias_current_low | bias_ib_min_ua = 22.99 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| bias | tt_rc_low | bias_current_high | bias_ib_max_ua = 23.1 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| pfd | ss_cold | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ss_cold | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ss_cold | pfd_window_lead_narrow | early_lead_0p3 = 1.865e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ss_cold | pfd_window_lag_narrow | early_lag_0p3 = 1.865e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ss_cold | pfd_dead_zone | dead_zone_ps = -3.715 | at least -5 and at most 5 ps | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ff_hot_low | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_window_lead_narrow | early_lead_0p3 = 6.308e-07 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_window_lag_narrow | early_lag_0p3 = 6.308e-07 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_dead_zone | dead_zone_ps = -5.988 | at least -5 and at most 5 ps | miss | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | tt_rc_high | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_window_lead_narrow | early_lead_0p3 = 2.596e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_window_lag_narrow | early_lag_0p3 = 2.596e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_dead_zone | dead_zone_ps = -4.851 | at least -5 and at most 5 ps | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_low | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_window_lead_narrow | early_lead_0p3 = 2.596e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_window_lag_narrow | early_lag_0p3 = 2.596e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_dead_zone | dead_zone_ps = -4.851 | at least -5 and at most 5 ps | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| divider | ss_cold | divider_margin | div_margin_pct = 67.7 | at least 10 % | pass | `signoff sim benches/crossings.toml divider --corner ss_cold` |
| divider | ff_hot_low | divider_margin | div_margin_pct = none | at least 10 % | not measured | `signoff sim benches/crossings.toml divider --corner ff_hot_low` |
| divider | tt_rc_high | divider_margin | div_margin_pct = 137.7 | at least 10 % | pass | `signoff sim benches/crossings.toml divider --corner tt_rc_high` |
| divider | tt_rc_low | divider_margin | div_margin_pct = 120.6 | at least 10 % | pass | `signoff sim benches/crossings.toml divider --corner tt_rc_low` |
| osc_ends | ss_cold | range_low | fmin_ghz = 2.804 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | range_high | fmax_ghz = 3.362 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | device_stress | vpeak_v = 1.712 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | core_phase | core_phase_deg = 0.5971 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | series_resonance_taps | tap_swing_ratio = 0.7603 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | switching_class | triode_share_min = 0.3347 | at least 0.35 | miss | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ff_hot_low | range_low | fmin_ghz = none | at most 3.12 GHz | not measured | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | range_high | fmax_ghz = none | at least 3.28 GHz | not measured | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | device_stress | vpeak_v = none | at most 1.95 V | not measured | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | core_phase | core_phase_deg = none | at most 10 deg | not measured | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | series_resonance_taps | tap_swing_ratio = none | at most 0.9 | not measured | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | switching_class | triode_share_min = none | at least 0.35 | not measured | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | tt_rc_high | range_low | fmin_ghz = 2.787 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | range_high | fmax_ghz = 3.363 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | device_stress | vpeak_v = 1.802 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | core_phase | core_phase_deg = 0.6507 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | series_resonance_taps | tap_swing_ratio = 0.7597 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | switching_class | triode_share_min = 0.2827 | at least 0.35 | miss | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_low | range_low | fmin_ghz = 3.041 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | range_high | fmax_ghz = 3.623 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | device_stress | vpeak_v = 1.819 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | core_phase | core_phase_deg = 0.5678 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | series_resonance_taps | tap_swing_ratio = 0.7593 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | switching_class | triode_share_min = 0.3632 | at least 0.35 | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| pump_crossing | ss_cold | spur | spur_dbc = -69.03 | at most -42 dBc | pass | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ss_cold | pump_static_offset | static_offset_ps = 13.6 | at most 5 ps | miss | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ss_cold | pump_gain_up | gain_p100ps = 0.9413 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ss_cold | pump_gain_down | gain_m100ps = 0.7971 | at least 0.8 and at most 1.25 | miss | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ff_hot_low | spur | spur_dbc = none | at most -42 dBc | not measured | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | ff_hot_low | pump_static_offset | static_offset_ps = none | at most 5 ps | not measured | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | ff_hot_low | pump_gain_up | gain_p100ps = none | at least 0.8 and at most 1.25 | not measured | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | ff_hot_low | pump_gain_down | gain_m100ps = none | at least 0.8 and at most 1.25 | not measured | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | tt_rc_high | spur | spur_dbc = -59.49 | at most -42 dBc | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_high | pump_static_offset | static_offset_ps = 13.59 | at most 5 ps | miss | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_high | pump_gain_up | gain_p100ps = 0.9872 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_high | pump_gain_down | gain_m100ps = 0.8475 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_low | spur | spur_dbc = -57.64 | at most -42 dBc | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |
| pump_crossing | tt_rc_low | pump_static_offset | static_offset_ps = 10.84 | at most 5 ps | miss | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |
| pump_crossing | tt_rc_low | pump_gain_up | gain_p100ps = 1.005 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |
| pump_crossing | tt_rc_low | pump_gain_down | gain_m100ps = 0.9392 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |

## Misses

The bias holds its three rows at every crossing (17.1 to 23.1 uA). The beta multiplier it replaces gave 12.7 uA at ss_cold and 35.5 uA at ff_hot_low.

The oscillator does not sustain oscillation at ff_hot_low. Band 0 at vtune 0.4 V swings 0.074 V after 12 ns from rest, band 0 at 1.3 V runs with a triode share of 0, and the pump bench's search stops at band 4, whose core swings 0.084 V at the preset level. The core's gate overdrive is the bias current across 5 kohm of res_high_po, and Vct is the bias current across 10 kohm. With the beta multiplier both rose with temperature as the inverse of the mobility (35.5 uA at ff_hot_low), which held the pairs' gm. With the bandgap current they stay flat, so the pairs lose gm when hot. The same loss shows at the ss sign-off corner. There band 0 at 0.4 V swings only 0.15 V with a triode share of 0 (`signoff sim benches/crossings.toml osc_ends --corner ss`, Vct 0.204 V), and the whole oscillator bench at ss (`signoff sim signoff/fogel.toml osc --corner ss`) still meets every row it met before, but its switching class falls from 0.269 to 0 (band 0's ramp run) and its supply spur from -39.2 to -28.5 dBc (a stretch row). A run of the band ends at ff_hot_low with the beta multiplier put back oscillated in both bands (3.027 to 3.549 GHz, triode share 0.292, Vct 0.327 V). The oscillator's gate bias needs a term of its own that tracks the mobility, for example a triode MOS in place of the overdrive resistor, or a constant-gm output of the bias block for the oscillator alone. This is open and listed. With the beta multiplier put back, the same band-end run had instead stopped at ss_cold (band 0 at 0.4 V swung 0.083 V, the bias giving 12.7 uA).

The divider chain does not divide by 32 at ff_hot_low at 2.5 GHz, the lower end of its search, with its ideal 20 uA bias, so no highest frequency was found. The CML stage's outputs cross at intervals of 0.36 to 0.45 ns there instead of 0.8 ns. A dev run of the divider bench's own simulation and check, at fixed frequencies with the header of that crossing, divides by 32 at 2.8, 3.0, 3.2, 3.4, 3.6 and 4.0 GHz, which covers the band ends that the oscillator reached with the beta multiplier. The chain's lowest working frequency has risen above 2.5 GHz there, and the search needs a lower end that passes.

The detector's dead zone at ff_hot_low is -5.99 ps against the plus and minus 5 ps row, so the outputs show about 26 ps for a 20 ps error. It holds at the other three crossings (-3.7 to -4.9 ps).

The pump's static offset misses at every crossing where it ran (13.6 ps at ss_cold and tt_rc_high, 10.8 ps at tt_rc_low, against 5 ps), as it does at the sign-off corners. At ss_cold the charge gain for a -0.1 ns error is 0.797 against 0.8.

The switching-class row misses at ss_cold (0.335) and tt_rc_high (0.283), as it does at every sign-off corner. At tt_rc_low it is 0.363.

None of these was mended here other than the bias.
