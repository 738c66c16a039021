# Crossings of the ranges

The sign-off corners pair slow devices with the hot end and fast devices with the cold end. The specification also asks that each block's shortest bench runs once, outside CI, where its ranges cross the other way. `make crossings` does this. It runs each bench through `signoff sim` with the configuration `benches/crossings.toml`, which includes the project's sign-off configuration (and so the locked limits) and adds six corners of its own. It is kept outside `signoff/` so that CI does not run it whole.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |
| tt_hv | tt | 1.89 V | 27 C | typical |
| ss_hot_hv | ss | 1.89 V | 125 C | high |

The crossings tt_hv and ss_hot_hv check device stress at the high supply. Their band ends (`signoff sim benches/crossings.toml osc_ends --corner tt_hv`, and `--corner ss_hot_hv`, at commit 9513d36) pass every row, with a stress of 1.908 V at both, where the gate lines from vdda gave 1.969 and 1.968 V (see the design note on device stress at the high supply). The other benches have not been run at these two crossings yet.

| Bench | Block | What it runs |
|---|---|---|
| `bias` | bias | the bias bench (supply ramp, enable off and on, diode loads) |
| `pfd` | detector | the detector bench (lock window and dead zone) |
| `divider` | divider chain | the divider's highest input frequency (`benches/divider.py`), whose margin is taken over the oscillator's highest frequency at the same crossing |
| `osc_ends` | oscillator | bands 0 and 15 from rest at vtune 0.4 and 1.3 V, the ends of the window |
| `pump_crossing` | detector, pump and filter | the pump bench |

The oscillator runs of `osc_ends` and `pump_crossing` start from an operating point taken at their own crossing, because the oscillator bench's tt start state needed gmin stepping at ss, -40 C. Their decks must still converge without stepping, as in the oscillator bench.

`benches/crossings.py` runs the crossings side by side (`--parallel`, 4 in `make crossings`), each bench and crossing in its own folder under `build/signoff/crossings/`, judges each figure against the row of the same figure in the locked limits and the project's own rows, writes the table to `build/crossings/crossings.md` and keeps each run's log there. The `--jobs` setting (2 unless given) is passed to every bench as `FOGEL_JOBS` and sets how many ngspice runs a bench starts at once. The setting does not change a figure, with one exception: the divider's search splits its bracket into jobs + 1 parts, so its highest frequency moves by up to one step of the search. It exits non-zero when a run gives no figures or a row is not measured, and a miss is recorded without stopping the run. The oscillator rows that need every band (band_overlap, mode_errors, supply_spur) and the mismatch row of the pump are not run here.

## Results

The rows below replace every earlier record of this note. They come from commit 95b8394, which has the varactors'
divider bias, the coils at a Q of 11, the mode switches' gate rail and the trim table chosen over nine corners:

    build/venv/bin/python benches/crossings.py run --benches bias pfd osc_ends pump_crossing --parallel 3 --jobs 2

The divider rows come from the divider bench on commit 22f5c0a, with the CML stage mended for ff_hot_low (design
note on the CML divider balanced at the hot crossing), each crossing as
`signoff sim benches/crossings.toml divider --corner X` with one job, so 7.914 GHz is the top of its search and
only a lower bound. The margin is taken over the highest frequency of `osc_ends` at the same crossing. The model
bench at the crossings has a design note of its own (the model bench at the kit's skewed corners and at the
crossings).

| Block | Crossing | Row | Figure | Limit | Result |
|---|---|---|---|---|---|
| bias | ff_hot_low | bias_start | bias_start_us = 1.114 | at most 2 us | pass |
| bias | ff_hot_low | bias_current_low | bias_ib_min_ua = 23.56 | at least 15 uA | pass |
| bias | ff_hot_low | bias_current_high | bias_ib_max_ua = 23.71 | at most 25 uA | pass |
| bias | tt_rc_high | bias_start | bias_start_us = 0.8978 | at most 2 us | pass |
| bias | tt_rc_high | bias_current_low | bias_ib_min_ua = 18.19 | at least 15 uA | pass |
| bias | tt_rc_high | bias_current_high | bias_ib_max_ua = 18.28 | at most 25 uA | pass |
| bias | ss_cold | bias_start | bias_start_us = 0.9583 | at most 2 us | pass |
| bias | ss_cold | bias_current_low | bias_ib_min_ua = 15.85 | at least 15 uA | pass |
| bias | ss_cold | bias_current_high | bias_ib_max_ua = 15.92 | at most 25 uA | pass |
| bias | tt_rc_low | bias_start | bias_start_us = 0.901 | at most 2 us | pass |
| bias | tt_rc_low | bias_current_low | bias_ib_min_ua = 22.48 | at least 15 uA | pass |
| bias | tt_rc_low | bias_current_high | bias_ib_max_ua = 22.6 | at most 25 uA | pass |
| bias | tt_hv | bias_start | bias_start_us = 0.8651 | at most 2 us | pass |
| bias | tt_hv | bias_current_low | bias_ib_min_ua = 20.32 | at least 15 uA | pass |
| bias | tt_hv | bias_current_high | bias_ib_max_ua = 20.42 | at most 25 uA | pass |
| bias | ss_hot_hv | bias_start | bias_start_us = 0.9832 | at most 2 us | pass |
| bias | ss_hot_hv | bias_current_low | bias_ib_min_ua = 20.27 | at least 15 uA | pass |
| bias | ss_hot_hv | bias_current_high | bias_ib_max_ua = 20.38 | at most 25 uA | pass |
| pfd | tt_rc_high | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass |
| pfd | tt_rc_high | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass |
| pfd | tt_rc_high | pfd_window_lead_narrow | early_lead_0p3 = 2.596e-09 | at most 0.5 | pass |
| pfd | tt_rc_high | pfd_window_lag_narrow | early_lag_0p3 = 2.596e-09 | at most 0.5 | pass |
| pfd | tt_rc_high | pfd_dead_zone | dead_zone_ps = -4.851 | at least -5 and at most 5 ps | pass |
| pfd | ff_hot_low | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass |
| pfd | ff_hot_low | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass |
| pfd | ff_hot_low | pfd_window_lead_narrow | early_lead_0p3 = 6.308e-07 | at most 0.5 | pass |
| pfd | ff_hot_low | pfd_window_lag_narrow | early_lag_0p3 = 6.308e-07 | at most 0.5 | pass |
| pfd | ff_hot_low | pfd_dead_zone | dead_zone_ps = -5.988 | at least -5 and at most 5 ps | miss |
| pfd | ss_cold | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass |
| pfd | ss_cold | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass |
| pfd | ss_cold | pfd_window_lead_narrow | early_lead_0p3 = 1.865e-09 | at most 0.5 | pass |
| pfd | ss_cold | pfd_window_lag_narrow | early_lag_0p3 = 1.865e-09 | at most 0.5 | pass |
| pfd | ss_cold | pfd_dead_zone | dead_zone_ps = -3.715 | at least -5 and at most 5 ps | pass |
| pfd | tt_rc_low | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass |
| pfd | tt_rc_low | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass |
| pfd | tt_rc_low | pfd_window_lead_narrow | early_lead_0p3 = 2.596e-09 | at most 0.5 | pass |
| pfd | tt_rc_low | pfd_window_lag_narrow | early_lag_0p3 = 2.596e-09 | at most 0.5 | pass |
| pfd | tt_rc_low | pfd_dead_zone | dead_zone_ps = -4.851 | at least -5 and at most 5 ps | pass |
| pfd | tt_hv | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass |
| pfd | tt_hv | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass |
| pfd | tt_hv | pfd_window_lead_narrow | early_lead_0p3 = 3.26e-09 | at most 0.5 | pass |
| pfd | tt_hv | pfd_window_lag_narrow | early_lag_0p3 = 3.26e-09 | at most 0.5 | pass |
| pfd | tt_hv | pfd_dead_zone | dead_zone_ps = -5.403 | at least -5 and at most 5 ps | miss |
| pfd | ss_hot_hv | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass |
| pfd | ss_hot_hv | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass |
| pfd | ss_hot_hv | pfd_window_lead_narrow | early_lead_0p3 = 7.717e-09 | at most 0.5 | pass |
| pfd | ss_hot_hv | pfd_window_lag_narrow | early_lag_0p3 = 7.717e-09 | at most 0.5 | pass |
| pfd | ss_hot_hv | pfd_dead_zone | dead_zone_ps = -5.338 | at least -5 and at most 5 ps | miss |
| osc_ends | tt_rc_high | range_low | fmin_ghz = 2.79 | at most 3.12 GHz | pass |
| osc_ends | tt_rc_high | range_high | fmax_ghz = 3.354 | at least 3.28 GHz | pass |
| osc_ends | tt_rc_high | device_stress | vpeak_v = 1.814 | at most 1.95 V | pass |
| osc_ends | tt_rc_high | core_phase | core_phase_deg = 0.7364 | at most 10 deg | pass, stretch |
| osc_ends | tt_rc_high | series_resonance_taps | tap_swing_ratio = 0.7673 | at most 0.9 | pass |
| osc_ends | tt_rc_high | switching_class | triode_share_min = 0.3877 | at least 0.35 | pass |
| osc_ends | ff_hot_low | range_low | fmin_ghz = 3.014 | at most 3.12 GHz | pass |
| osc_ends | ff_hot_low | range_high | fmax_ghz = 3.598 | at least 3.28 GHz | pass |
| osc_ends | ff_hot_low | device_stress | vpeak_v = 1.719 | at most 1.95 V | pass |
| osc_ends | ff_hot_low | core_phase | core_phase_deg = 0.8312 | at most 10 deg | pass, stretch |
| osc_ends | ff_hot_low | series_resonance_taps | tap_swing_ratio = 0.7654 | at most 0.9 | pass |
| osc_ends | ff_hot_low | switching_class | triode_share_min = 0.3404 | at least 0.35 | miss |
| osc_ends | ss_cold | range_low | fmin_ghz = 2.797 | at most 3.12 GHz | pass |
| osc_ends | ss_cold | range_high | fmax_ghz = 3.354 | at least 3.28 GHz | pass |
| osc_ends | ss_cold | device_stress | vpeak_v = 1.716 | at most 1.95 V | pass |
| osc_ends | ss_cold | core_phase | core_phase_deg = 0.6671 | at most 10 deg | pass, stretch |
| osc_ends | ss_cold | series_resonance_taps | tap_swing_ratio = 0.7661 | at most 0.9 | pass |
| osc_ends | ss_cold | switching_class | triode_share_min = 0.421 | at least 0.35 | pass |
| osc_ends | tt_rc_low | range_low | fmin_ghz = 3.036 | at most 3.12 GHz | pass |
| osc_ends | tt_rc_low | range_high | fmax_ghz = 3.591 | at least 3.28 GHz | pass |
| osc_ends | tt_rc_low | device_stress | vpeak_v = 1.815 | at most 1.95 V | pass |
| osc_ends | tt_rc_low | core_phase | core_phase_deg = 0.6333 | at most 10 deg | pass, stretch |
| osc_ends | tt_rc_low | series_resonance_taps | tap_swing_ratio = 0.7659 | at most 0.9 | pass |
| osc_ends | tt_rc_low | switching_class | triode_share_min = 0.4134 | at least 0.35 | pass |
| osc_ends | tt_hv | range_low | fmin_ghz = 2.91 | at most 3.12 GHz | pass |
| osc_ends | tt_hv | range_high | fmax_ghz = 3.47 | at least 3.28 GHz | pass |
| osc_ends | tt_hv | device_stress | vpeak_v = 1.905 | at most 1.95 V | pass |
| osc_ends | tt_hv | core_phase | core_phase_deg = 0.6535 | at most 10 deg | pass, stretch |
| osc_ends | tt_hv | series_resonance_taps | tap_swing_ratio = 0.765 | at most 0.9 | pass |
| osc_ends | tt_hv | switching_class | triode_share_min = 0.3945 | at least 0.35 | pass |
| osc_ends | ss_hot_hv | range_low | fmin_ghz = 2.803 | at most 3.12 GHz | pass |
| osc_ends | ss_hot_hv | range_high | fmax_ghz = 3.354 | at least 3.28 GHz | pass |
| osc_ends | ss_hot_hv | device_stress | vpeak_v = 1.906 | at most 1.95 V | pass |
| osc_ends | ss_hot_hv | core_phase | core_phase_deg = 1.052 | at most 10 deg | pass, stretch |
| osc_ends | ss_hot_hv | series_resonance_taps | tap_swing_ratio = 0.7671 | at most 0.9 | pass |
| osc_ends | ss_hot_hv | switching_class | triode_share_min = 0.3473 | at least 0.35 | miss |
| pump_crossing | ff_hot_low | spur | spur_dbc = -57.3 | at most -42 dBc | pass |
| pump_crossing | ff_hot_low | pump_static_offset | static_offset_ps = 6.385 | at most 5 ps | miss |
| pump_crossing | ff_hot_low | pump_gain_up | gain_p100ps = 1.083 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | ff_hot_low | pump_gain_down | gain_m100ps = 0.9496 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | ff_hot_low | pump_idle_current | idle_current_na_magnitude = 28.16 | at most 20 nA | miss |
| pump_crossing | tt_rc_high | spur | spur_dbc = -58.68 | at most -42 dBc | pass |
| pump_crossing | tt_rc_high | pump_static_offset | static_offset_ps = 9.782 | at most 5 ps | miss |
| pump_crossing | tt_rc_high | pump_gain_up | gain_p100ps = 1.021 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | tt_rc_high | pump_gain_down | gain_m100ps = 0.8818 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | tt_rc_high | pump_idle_current | idle_current_na_magnitude = 0.00428 | at most 20 nA | pass |
| pump_crossing | ss_cold | spur | spur_dbc = -61.92 | at most -42 dBc | pass |
| pump_crossing | ss_cold | pump_static_offset | static_offset_ps = 12.36 | at most 5 ps | miss |
| pump_crossing | ss_cold | pump_gain_up | gain_p100ps = 0.9874 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | ss_cold | pump_gain_down | gain_m100ps = 0.8935 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | ss_cold | pump_idle_current | idle_current_na_magnitude = 0.0001028 | at most 20 nA | pass |
| pump_crossing | tt_rc_low | spur | spur_dbc = -60.81 | at most -42 dBc | pass |
| pump_crossing | tt_rc_low | pump_static_offset | static_offset_ps = 4.422 | at most 5 ps | pass |
| pump_crossing | tt_rc_low | pump_gain_up | gain_p100ps = 1.035 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | tt_rc_low | pump_gain_down | gain_m100ps = 0.9377 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | tt_rc_low | pump_idle_current | idle_current_na_magnitude = 0.005654 | at most 20 nA | pass |
| pump_crossing | ss_hot_hv | spur | spur_dbc = -57.06 | at most -42 dBc | pass |
| pump_crossing | ss_hot_hv | pump_static_offset | static_offset_ps = 9.458 | at most 5 ps | miss |
| pump_crossing | ss_hot_hv | pump_gain_up | gain_p100ps = 1.021 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | ss_hot_hv | pump_gain_down | gain_m100ps = 0.8901 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | ss_hot_hv | pump_idle_current | idle_current_na_magnitude = 2.745 | at most 20 nA | pass |
| pump_crossing | tt_hv | spur | spur_dbc = -69.3 | at most -42 dBc | pass |
| pump_crossing | tt_hv | pump_static_offset | static_offset_ps = 4.95 | at most 5 ps | pass |
| pump_crossing | tt_hv | pump_gain_up | gain_p100ps = 1.009 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | tt_hv | pump_gain_down | gain_m100ps = 0.9396 | at least 0.8 and at most 1.25 | pass |
| pump_crossing | tt_hv | pump_idle_current | idle_current_na_magnitude = 0.004259 | at most 20 nA | pass |
| divider | ss_cold | divider_margin | div_fmax_ghz = 5.680, margin 69.3 % over fmax_ghz = 3.3542 | at least 10 % | pass |
| divider | ff_hot_low | divider_margin | div_fmax_ghz = 7.914, margin 120.0 % over fmax_ghz = 3.598 | at least 10 % | pass |
| divider | tt_rc_high | divider_margin | div_fmax_ghz = 7.914, margin 135.9 % over fmax_ghz = 3.3545 | at least 10 % | pass |
| divider | tt_rc_low | divider_margin | div_fmax_ghz = 7.914, margin 120.4 % over fmax_ghz = 3.5907 | at least 10 % | pass |
| divider | tt_hv | divider_margin | div_fmax_ghz = 7.914, margin 128.1 % over fmax_ghz = 3.4701 | at least 10 % | pass |
| divider | ss_hot_hv | divider_margin | div_fmax_ghz = 7.914, margin 136.0 % over fmax_ghz = 3.3539 | at least 10 % | pass |

## Misses

- The detector's dead zone reads -5.99 ps at ff_hot_low, -5.40 ps at tt_hv and -5.34 ps at ss_hot_hv, against
  plus and minus 5 ps. It holds at ss_cold and with the high and low passives (-3.7 to -4.9 ps). Its cause has
  not been looked into yet.
- The switching class reads 0.340 at ff_hot_low and 0.347 at ss_hot_hv, against 0.35 of a period. At ff_hot_low
  it had 0.001 to spare before the coils' Q was lowered to 11 and the mode switches' gates were moved to their
  rail. Both crossings are hot. Which of the two changes took the 0.011 has not been run apart. The band ends
  hold every other oscillator row at every crossing, with 1.905 V of stress at tt_hv and 1.906 V at ss_hot_hv.
- The pump's static offset reads 6.4 ps at ff_hot_low, 9.8 ps at tt_rc_high, 12.4 ps at ss_cold and 9.5 ps at
  ss_hot_hv, against 5 ps (4.95 ps at tt_hv, and it holds at tt_rc_low). It misses at the sign-off corners too
  (pending list, row pump_static_offset). The idle pump's current into vtune reads 28.2 nA at ff_hot_low, against
  20 nA, leaking through the UP steering switch and its cascode as before.
- The divider now divides at every crossing. Before the mend it did not divide at ff_hot_low.

These misses stand on the pending list under the crossings item.
