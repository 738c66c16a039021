# Bench code that no test covered

Several edits to the measurement code behind binding rows left every test passing. Among them were a divider check that also accepted division by 16, a lock error and a step error forced to 0, and Icp doubled when read from the pump's results. The tests used cases where such an edit changed nothing, or none touched the function at all.

Each of these functions now has a test with a synthetic input whose answer is known:

| Function | Case |
|---|---|
| `divides_correctly` | a divider run at fin/2 and fin/32 passes, and fin/16, fin/30, fin/34, fin/64 and a CML stage at fin or fin/4 fail |
| `average_power` | a current burst sampled densely against a sparse tail, and the supply at 1.71 and 1.89 V |
| `trajectory_difference` | two exponential settlings of unequal rate, in both orders |
| `lock_error` | a settling sequence read over its last 1, 3 and 4 cycles, and reversed |
| `icp_at` | measured codes and voltages, and points between them |
| `worst_figures` | three unequal rows, in the given and the reversed order |
| `fit_filter` | the tt filter at the corners, a value beyond its bound, a garbled or shorted point, a model that raises |

Each also has a case with a missing, short or non-numeric input, which must fail. The lock error has moved out of the loop run's script into the measurement code as `lock_error`, so that it can be tested, and the loop run must call it. The five edits above were applied one at a time to a copy of the code, and each failed at least one test.

## Values below a picosecond

`pytest.approx(x, rel=r)` keeps its default absolute tolerance of 1e-12 when only `rel` is given. A jitter of 1.1e-13 s, a capacitance of 0.25 pF or a density in V^2/Hz therefore passed with almost any value, and the jitter integral without its factor f (4.6e-17 s) still passed. Every such comparison in tests/ now either divides by the expected value or gives `abs=` small against it. When you add a test of a value below 1e-6 in its SI unit, do the same.

## Figures where they are printed

The loop run's figures are tested through `analyse_loop` itself. The test writes a `loop.txt` in the format that `read_loop` reads, with the divided edges at the model's phase error from a 0.3 ns step, 12 ps off the model at one cycle and 7 ps off it within the last 20 cycles. The supplies draw 6 mA and 2.5 mA, and the output clock has a duty cycle of 45%. The printed `lock_error_ps`, `step_error_pct`, `power_mw` and `duty_pct` must match these values. The step error is compared with a model run started from the first written error, as `analyse_loop` starts its own. A run that is missing, garbled or shorter than 30 cycles must fail. No function was split out of `benches/loop.py`.

A second synthetic run tests the gain fit and C1's slope. From the third edge, where the fit of `gain_ratio` starts, its errors are those of the model at 1.2 times Icp with the filter at rest, as the run's constant filter nodes show there. C1 holds its level until 40 cycles after the start and then falls at 2.4 mV/us, so the printed `gain_ratio` must be 1.2 within 0.005 and `c1_slope_mv_us` must be -2.4. The model bench's worst-of figures are printed by `worst_figures`, which `model_bench` calls with its rows and the test calls with three unequal rows in both orders.

The divider's power is tested through `divider_power_mw` on a synthetic run that draws 5 mA with ripple at the input frequency and 20 mA in reset. The oscillator's power is tested through `static_run` and through the bench's `main`, each with every ngspice run replaced by a core current that ramps from 2 to 6 mA after the start and is sampled unevenly.

## Filter fit on data that are no filter

On commit d2e6066, `build/venv/bin/python -m pytest -q tests` failed `test_filter_fit_rejects_bad_data` with a `ValueError` instead of a bench error. The test hands `fit_filter` pump-node data with the imaginary part flipped, an inductive node that no RC filter gives. The unbounded Levenberg-Marquardt search drove the logarithm of cs up until `exp` overflowed, cs became infinite, and `LoopParameters` raised inside the residual.

The fit now searches with bounds, and each value must stay within a factor of 3 of its starting value, which is about the drawn value at tt (for C2 with the pump's drain). The corners move every resistor and every MIM capacitor by about 0.8 to 1.25, so the bounds lie far outside any corner. `test_filter_fit_recovers_the_corners` moves the resistors, the MIM capacitors and C2 each to 0.7 and to 1.4 times the drawn values, and every value must come back within 0.1%. The search's tolerances are set to 1e-12, because at their defaults it stopped short of the 0.1% that `test_filter_fit_recovers_values` asks of rs. Since the bounds keep cs below C1, the swap that named the larger branch R1 has gone.

A bench error is now raised when the fit fails, does not converge within 2000 evaluations, meets a response that is not a number, raises inside its residual, or ends with a value within 0.1% of a bound. In `test_filter_fit_rejects_bad_data` the flipped data now end with c1, c2, r3, rs and cs at their bounds. When you change the filter, move the starting values with it, because the bounds are taken about them.

## Edits that must fail a test

Each edit below was applied alone to a copy of the commit named in its row, and `build/venv/bin/python -m pytest -q tests` was run in the copy. Every edit failed at least one test. Edits a to h applied to commit 30d5377, before their tests, each passed the whole suite. Edits i to k applied to commit d2e6066, before their tests, each left only the failure of `test_filter_fit_rejects_bad_data` described above.

| Edit | Commit | Change | Test that fails |
|---|---|---|---|
| a | 15a92f1 | jitter integral in `rms_jitter` without its factor f | `test_white_phase_noise_gives_its_integral`, `test_falling_phase_noise_integral` |
| b | 15a92f1 | `JITTER_BAND` cut to 10 kHz to 20 MHz | `test_white_phase_noise_gives_its_integral` |
| c | 15a92f1 | C3 doubled in the return of `fit_filter` | `test_filter_fit_recovers_values` |
| d | 15a92f1 | `lock_error` set to 0 in `analyse_loop` | `test_loop_figures_of_a_known_run` |
| e | 15a92f1 | `step_error` set to 0 in `analyse_loop` | `test_loop_figures_of_a_known_run` |
| f | 15a92f1 | `power_mw` printed at half the power in `analyse_loop` | `test_loop_figures_of_a_known_run` |
| g | 15a92f1 | `divider_power_mw` returns half the power | `test_divider_power_of_a_known_current` |
| h | 15a92f1 | `_power` in `benches/osc.py` returns half the power | `test_oscillator_static_run_power`, `test_oscillator_bench_prints_the_static_run_power` |
| h | 15a92f1 | `core_power_mw` printed at half the core power in `main` | `test_oscillator_bench_prints_the_static_run_power` |
| i | b47aff4 | `pm_min_deg` taken as the largest margin in `worst_figures` | `test_model_bench_worst_figures` |
| j | b47aff4 | `gain_ratio` printed as `1 / fit.ratio` in `analyse_loop` | `test_loop_gain_ratio_of_a_known_run` |
| k | b47aff4 | `c1_slope_mv_us` printed as `c1_slope * 1e-6` in `analyse_loop` | `test_c1_slope_of_a_known_ramp` |
