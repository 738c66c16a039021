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

`benches/crossings.py` judges each figure against the row of the same figure in the locked limits and the project's own rows, writes the table to `build/crossings/crossings.md` and keeps each run's log there. The `--jobs` setting (2 unless given) is passed to every bench as `FOGEL_JOBS` and sets how many ngspice runs a bench starts at once. The setting does not change a figure, with one exception: the divider's search splits its bracket into jobs + 1 parts, so its highest frequency moves by up to one step of the search. It exits non-zero when a run gives no figures or a row is not measured, and a miss is recorded without stopping the run. The oscillator rows that need every band (band_overlap, mode_errors, supply_spur) and the mismatch row of the pump are not run here.

## Results

The earlier record in this note was of the bandgap bias that was tried and not taken and of the oscillator before its third inverse class-D attempt. It is replaced by the figures below, which come from the landed design of that time (the first beta multiplier in the bias and the third class-D core). The run was `make crossings` done one crossing at a time, by `build/venv/bin/python benches/crossings.py run --corners CROSSING --jobs 1 --folder build/crossings/CROSSING` for each of the four crossings. Each row gives the `signoff sim` command that the script ran for it. The divider's 7.914 GHz at tt_rc_high and tt_rc_low is the top step of its search, so those margins are lower bounds.

| Block | Crossing | Row | Figure | Limit | Result | Command |
|---|---|---|---|---|---|---|
| bias | ss_cold | bias_start | bias_start_us = none | at most 2 us | not measured | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| bias | ss_cold | bias_current_low | bias_ib_min_ua = 12.65 | at least 15 uA | miss | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| bias | ss_cold | bias_current_high | bias_ib_max_ua = 12.69 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| pfd | ss_cold | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ss_cold | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ss_cold | pfd_window_lead_narrow | early_lead_0p3 = 1.865e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ss_cold | pfd_window_lag_narrow | early_lag_0p3 = 1.865e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| pfd | ss_cold | pfd_dead_zone | dead_zone_ps = -3.715 | at least -5 and at most 5 ps | pass | `signoff sim benches/crossings.toml pfd --corner ss_cold` |
| divider | ss_cold | divider_margin | div_margin_pct = 66.94 | at least 10 % | pass | `signoff sim benches/crossings.toml divider --corner ss_cold` |
| osc_ends | ss_cold | range_low | fmin_ghz = 2.836 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | range_high | fmax_ghz = 3.351 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | device_stress | vpeak_v = 1.741 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | core_phase | core_phase_deg = 0.6337 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | series_resonance_taps | tap_swing_ratio = 0.7676 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | switching_class | triode_share_min = 0.4729 | at least 0.35 | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| bias | ff_hot_low | bias_start | bias_start_us = 0.7824 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| bias | ff_hot_low | bias_current_low | bias_ib_min_ua = 35.28 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| bias | ff_hot_low | bias_current_high | bias_ib_max_ua = 35.6 | at most 25 uA | miss | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_window_lead_narrow | early_lead_0p3 = 6.308e-07 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_window_lag_narrow | early_lag_0p3 = 6.308e-07 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| pfd | ff_hot_low | pfd_dead_zone | dead_zone_ps = -5.988 | at least -5 and at most 5 ps | miss | `signoff sim benches/crossings.toml pfd --corner ff_hot_low` |
| divider | ff_hot_low | divider_margin | div_margin_pct = none | at least 10 % | not measured | `signoff sim benches/crossings.toml divider --corner ff_hot_low` |
| osc_ends | ff_hot_low | range_low | fmin_ghz = 3.003 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | range_high | fmax_ghz = 3.494 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | device_stress | vpeak_v = 1.738 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | core_phase | core_phase_deg = 0.7343 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | series_resonance_taps | tap_swing_ratio = 0.7655 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | switching_class | triode_share_min = 0.3874 | at least 0.35 | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| bias | tt_rc_high | bias_start | bias_start_us = none | at most 2 us | not measured | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| bias | tt_rc_high | bias_current_low | bias_ib_min_ua = 15.74 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| bias | tt_rc_high | bias_current_high | bias_ib_max_ua = 15.8 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_window_lead_narrow | early_lead_0p3 = 2.596e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_window_lag_narrow | early_lag_0p3 = 2.596e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| pfd | tt_rc_high | pfd_dead_zone | dead_zone_ps = -4.851 | at least -5 and at most 5 ps | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_high` |
| divider | tt_rc_high | divider_margin | div_margin_pct = 135.5 | at least 10 % | pass | `signoff sim benches/crossings.toml divider --corner tt_rc_high` |
| osc_ends | tt_rc_high | range_low | fmin_ghz = 2.794 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | range_high | fmax_ghz = 3.361 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | device_stress | vpeak_v = 1.851 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | core_phase | core_phase_deg = 0.7009 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | series_resonance_taps | tap_swing_ratio = 0.7671 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| osc_ends | tt_rc_high | switching_class | triode_share_min = 0.4008 | at least 0.35 | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_high` |
| bias | tt_rc_low | bias_start | bias_start_us = 0.8149 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| bias | tt_rc_low | bias_current_low | bias_ib_min_ua = 27.68 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| bias | tt_rc_low | bias_current_high | bias_ib_max_ua = 27.82 | at most 25 uA | miss | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_window_lead_wide | early_lead_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_window_lag_wide | early_lag_0p7 = 1 | at least 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_window_lead_narrow | early_lead_0p3 = 2.596e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_window_lag_narrow | early_lag_0p3 = 2.596e-09 | at most 0.5 | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| pfd | tt_rc_low | pfd_dead_zone | dead_zone_ps = -4.851 | at least -5 and at most 5 ps | pass | `signoff sim benches/crossings.toml pfd --corner tt_rc_low` |
| divider | tt_rc_low | divider_margin | div_margin_pct = 121.1 | at least 10 % | pass | `signoff sim benches/crossings.toml divider --corner tt_rc_low` |
| osc_ends | tt_rc_low | range_low | fmin_ghz = 3.047 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | range_high | fmax_ghz = 3.579 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | device_stress | vpeak_v = 1.889 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | core_phase | core_phase_deg = 0.6084 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | series_resonance_taps | tap_swing_ratio = 0.7657 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |
| osc_ends | tt_rc_low | switching_class | triode_share_min = 0.4329 | at least 0.35 | pass | `signoff sim benches/crossings.toml osc_ends --corner tt_rc_low` |

## Misses

The bias misses at three crossings: 12.65 uA at ss_cold and 35.61 uA at ff_hot_low, where the temperature and the passives push the same way, and 27.82 uA at tt_rc_low, where low R alone raises a current that goes as 1/R^2 by 38%, against the rows of 15 and 25 uA. Its start time reads none at ss_cold and tt_rc_high, because the bench timed the start to a fixed 18 uA, which a settled current of 12.7 or 15.8 uA never reaches. The bias starts there (in 19 and 17 ns after enable).

The spur row at ss_cold passes only on a Kvco that cannot be trusted. The varactors hardly tune at that crossing. Band 0 moves 26 MHz/V and band 15 moves 46 MHz/V across the window, where tt_rc_high gives 83 and 131 MHz/V. In the pump bench band 11 moved 1.3 MHz between 0.70 and 0.80 V, which is close to the resolution of a frequency run, and the curvature step of the lock-point search then turned the local slope into -0.05 MHz/V, so the spur reads -134.2 dBc. The pump bench with the mended bias gives 78.7 MHz/V and -69.8 dBc at the same crossing (see below).

The pump's static offset missed at every crossing (15.0 ps at ss_cold, 90.3 ps at ff_hot_low, 11.2 ps at tt_rc_high and 14.5 ps at tt_rc_low, against 5 ps), as it does at the sign-off corners. At ff_hot_low the charge gain for a -0.1 ns error was 0.799 against 0.8, and the spur of -45.9 dBc kept 3.9 dB from its row. The pump bench's currents do not come from the bias block, so these figures do not move with it. The pump's rows of this run are replaced by those of the pump with its T-switch preset, below.

The detector's dead zone at ff_hot_low is -5.99 ps against the plus and minus 5 ps row. It holds at the other three crossings (-3.7 to -4.9 ps).

The divider chain does not divide by 32 at ff_hot_low at 2.5 GHz, the lower end of its search, so no highest frequency was found and the margin row is not measured. The bench feeds the chain from an ideal 20 uA, so this does not depend on the bias block. An earlier development run of the bench's simulation at fixed frequencies with the header of that crossing divided by 32 from 2.8 to 4.0 GHz, which covers the band ends there (3.003 to 3.494 GHz). The search needs a lower end that passes, and this is open.

The oscillator's band ends pass every row at every crossing. The switching class, which had missed at ss_cold and tt_rc_high with the earlier core, is 0.387 to 0.473.

## With the mended bias

The bias was then mended inside the beta multiplier (see the design note on the bias current at the crossings of the ranges), and the bias bench now times its start to 90% of each run's own settled current. The rows below come from `build/venv/bin/python benches/crossings.py run --corners ss_cold ff_hot_low tt_rc_high tt_rc_low --benches bias --jobs 1 --folder build/crossings_bias/bias` and `build/venv/bin/python benches/crossings.py run --corners ss_cold ff_hot_low --benches osc_ends pump_crossing --jobs 2 --folder build/crossings_bias/blocks`. The detector and the divider do not take the bias block's current in their benches, and they were not run again. The oscillator and pump rows at tt_rc_high and tt_rc_low were not run again either. The pump's rows of this run are replaced by those below.

| Block | Crossing | Row | Figure | Limit | Result | Command |
|---|---|---|---|---|---|---|
| bias | ss_cold | bias_start | bias_start_us = 0.9583 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| bias | ss_cold | bias_current_low | bias_ib_min_ua = 15.85 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| bias | ss_cold | bias_current_high | bias_ib_max_ua = 15.92 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner ss_cold` |
| bias | ff_hot_low | bias_start | bias_start_us = 1.114 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| bias | ff_hot_low | bias_current_low | bias_ib_min_ua = 23.56 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| bias | ff_hot_low | bias_current_high | bias_ib_max_ua = 23.71 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner ff_hot_low` |
| bias | tt_rc_high | bias_start | bias_start_us = 0.8978 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| bias | tt_rc_high | bias_current_low | bias_ib_min_ua = 18.19 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| bias | tt_rc_high | bias_current_high | bias_ib_max_ua = 18.28 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_high` |
| bias | tt_rc_low | bias_start | bias_start_us = 0.901 | at most 2 us | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| bias | tt_rc_low | bias_current_low | bias_ib_min_ua = 22.48 | at least 15 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| bias | tt_rc_low | bias_current_high | bias_ib_max_ua = 22.6 | at most 25 uA | pass | `signoff sim benches/crossings.toml bias --corner tt_rc_low` |
| osc_ends | ss_cold | range_low | fmin_ghz = 2.818 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | range_high | fmax_ghz = 3.36 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | device_stress | vpeak_v = 1.753 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | core_phase | core_phase_deg = 0.6422 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | series_resonance_taps | tap_swing_ratio = 0.7665 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ss_cold | switching_class | triode_share_min = 0.4268 | at least 0.35 | pass | `signoff sim benches/crossings.toml osc_ends --corner ss_cold` |
| osc_ends | ff_hot_low | range_low | fmin_ghz = 3.019 | at most 3.12 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | range_high | fmax_ghz = 3.593 | at least 3.28 GHz | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | device_stress | vpeak_v = 1.764 | at most 1.95 V | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | core_phase | core_phase_deg = 0.7915 | at most 10 deg | pass, stretch | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | series_resonance_taps | tap_swing_ratio = 0.7652 | at most 0.9 | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |
| osc_ends | ff_hot_low | switching_class | triode_share_min = 0.3514 | at least 0.35 | pass | `signoff sim benches/crossings.toml osc_ends --corner ff_hot_low` |

The bias holds its rows at every crossing (15.85 to 23.71 uA) and starts in 0.90 to 1.11 us.

The oscillator's band ends still pass every row. At ff_hot_low the switching class falls from 0.387 to 0.351, which leaves 0.001 to the 0.35 row. The only change there is the bias current, 23.7 uA where it was 35.5 uA. At ss_cold the current rises from 12.7 to 15.9 uA and the varactors tune again (band 0 moves 55 MHz/V and band 15 moves 90 MHz/V), so the pump bench reads a Kvco of 78.4 MHz/V at lock and a spur of -69.8 dBc.

The pump's static offset (15.0 and 90.3 ps) is the same as with the first multiplier, because the pump bench feeds the pump from an ideal 20 uA. The preset level is set from a copy of the bias current, so it moves with it (from 1.075 to 0.900 V at ff_hot_low and from 0.742 to 0.801 V at ss_cold). At ff_hot_low the search then picks band 6 where it had picked band 7, the lock vtune falls from 1.089 to 0.863 V, the charge gain for a -0.1 ns error falls from 0.799 to 0.777 against 0.8, and the spur rises from -45.9 to -43.5 dBc against -42 dBc.

## Pump with the T-switch preset

The pump's preset switch was then made a T-switch whose midpoint is parked on `dump` outside preset (see the design note on the preset switch's leakage into vtune). The rows below replace every earlier pump row of this note. They come from commit 6fd2129, run one crossing at a time by `build/venv/bin/python benches/crossings.py run --corners CROSSING --benches pump_crossing --jobs JOBS --folder build/crossings_pump/CROSSING`, with one job at ss_cold, ff_hot_low and tt_rc_high and two at tt_rc_low.

| Block | Crossing | Row | Figure | Limit | Result | Command |
|---|---|---|---|---|---|---|
| pump_crossing | ss_cold | spur | spur_dbc = -69.87 | at most -42 dBc | pass | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ss_cold | pump_static_offset | static_offset_ps = 15.04 | at most 5 ps | miss | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ss_cold | pump_gain_up | gain_p100ps = 0.9505 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ss_cold | pump_gain_down | gain_m100ps = 0.8255 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ss_cold | pump_idle_current | idle_current_na_magnitude = 0.0001046 | at most 20 nA | pass | `signoff sim benches/crossings.toml pump_crossing --corner ss_cold` |
| pump_crossing | ff_hot_low | spur | spur_dbc = -63.12 | at most -42 dBc | pass | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | ff_hot_low | pump_static_offset | static_offset_ps = 8.997 | at most 5 ps | miss | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | ff_hot_low | pump_gain_up | gain_p100ps = 1.023 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | ff_hot_low | pump_gain_down | gain_m100ps = 0.9723 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | ff_hot_low | pump_idle_current | idle_current_na_magnitude = 28.15 | at most 20 nA | miss | `signoff sim benches/crossings.toml pump_crossing --corner ff_hot_low` |
| pump_crossing | tt_rc_high | spur | spur_dbc = -58.56 | at most -42 dBc | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_high | pump_static_offset | static_offset_ps = 10.99 | at most 5 ps | miss | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_high | pump_gain_up | gain_p100ps = 1.015 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_high | pump_gain_down | gain_m100ps = 0.8804 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_high | pump_idle_current | idle_current_na_magnitude = 0.004278 | at most 20 nA | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_high` |
| pump_crossing | tt_rc_low | spur | spur_dbc = -56.37 | at most -42 dBc | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |
| pump_crossing | tt_rc_low | pump_static_offset | static_offset_ps = 14.85 | at most 5 ps | miss | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |
| pump_crossing | tt_rc_low | pump_gain_up | gain_p100ps = 1.002 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |
| pump_crossing | tt_rc_low | pump_gain_down | gain_m100ps = 0.923 | at least 0.8 and at most 1.25 | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |
| pump_crossing | tt_rc_low | pump_idle_current | idle_current_na_magnitude = 0.005655 | at most 20 nA | pass | `signoff sim benches/crossings.toml pump_crossing --corner tt_rc_low` |

At ff_hot_low the static offset fell from 90.3 to 9.0 ps, the charge gain for a -0.1 ns error rose from 0.777 to 0.972, and the spur fell from -43.5 to -63.1 dBc. The idle current there is 28.1 nA against the own row's 20 nA. It now comes from the UP steering switch through the out cascode, and no longer from the preset path, which carried 4.0 uA before. At ss_cold, tt_rc_high and tt_rc_low the old leakage was at most 12 nA, and the static offset (15.0, 11.0 and 14.9 ps) stays near its earlier 15.0, 11.2 and 14.5 ps, so it still misses the 5 ps row at every crossing. The preset level is 0.801 V at ss_cold, 0.900 V at ff_hot_low, 0.902 V at tt_rc_high and 0.879 V at tt_rc_low.
