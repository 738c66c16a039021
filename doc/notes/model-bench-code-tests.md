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
