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

Each also has a case with a missing, short or non-numeric input, which must fail. The lock error has moved out of the loop run's script into the measurement code as `lock_error`, so that it can be tested, and the loop run must call it. The five edits above were applied one at a time to a copy of the code, and each failed at least one test.

## Values below a picosecond

`pytest.approx(x, rel=r)` keeps its default absolute tolerance of 1e-12 when only `rel` is given. A jitter of 1.1e-13 s, a capacitance of 0.25 pF or a density in V^2/Hz therefore passed with almost any value, and the jitter integral without its factor f (4.6e-17 s) still passed. Every such comparison in tests/ now either divides by the expected value or gives `abs=` small against it. When you add a test of a value below 1e-6 in its SI unit, do the same.

## Figures where they are printed

The loop run's figures are tested through `analyse_loop` itself. The test writes a `loop.txt` in the format that `read_loop` reads, with the divided edges at the model's phase error from a 0.3 ns step, 12 ps off the model at one cycle and 7 ps off it within the last 20 cycles. The supplies draw 6 mA and 2.5 mA, and the output clock has a duty cycle of 45%. The printed `lock_error_ps`, `step_error_pct`, `power_mw` and `duty_pct` must match these values. The step error is compared with a model run started from the first written error, as `analyse_loop` starts its own. A run that is missing, garbled or shorter than 30 cycles must fail. No function was split out of `benches/loop.py`.

The divider's power is tested through `divider_power_mw` on a synthetic run that draws 5 mA with ripple at the input frequency and 20 mA in reset. The oscillator's power is tested through `static_run` and through the bench's `main`, each with every ngspice run replaced by a core current that ramps from 2 to 6 mA after the start and is sampled unevenly.

## Edits that must fail a test

Each edit below was applied alone to a copy of commit 15a92f1, and `build/venv/bin/python -m pytest -q tests` was run in the copy. Every edit failed at least one test. The same edits applied to commit 30d5377, before these tests, each passed the whole suite.

| Edit | Change | Test that fails |
|---|---|---|
| a | jitter integral in `rms_jitter` without its factor f | `test_white_phase_noise_gives_its_integral`, `test_falling_phase_noise_integral` |
| b | `JITTER_BAND` cut to 10 kHz to 20 MHz | `test_white_phase_noise_gives_its_integral` |
| c | C3 doubled in the return of `fit_filter` | `test_filter_fit_recovers_values` |
| d | `lock_error` set to 0 in `analyse_loop` | `test_loop_figures_of_a_known_run` |
| e | `step_error` set to 0 in `analyse_loop` | `test_loop_figures_of_a_known_run` |
| f | `power_mw` printed at half the power in `analyse_loop` | `test_loop_figures_of_a_known_run` |
| g | `divider_power_mw` returns half the power | `test_divider_power_of_a_known_current` |
| h | `_power` in `benches/osc.py` returns half the power | `test_oscillator_static_run_power`, `test_oscillator_bench_prints_the_static_run_power` |
| h | `core_power_mw` printed at half the core power in `main` | `test_oscillator_bench_prints_the_static_run_power` |
