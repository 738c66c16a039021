# Agreement figure blind to the loop gain

The model's agreement with the transistors was judged by `step_error_pct`, the greatest difference of the two phase-error trajectories as a share of the 0.5 ns step. A loop-gain error changes the settling rate more than the size of any one cycle's difference, so the figure scored a model whose loop gain was 1.25 times too high at 11.5% and one at 1.5 times at 21%, both near or within the 20% limit.

The function `loop_gain_ratio` in the model's agreement module fits one number g, the factor on the model's Icp that brings the time-stepped model onto the transistor trajectory. The model starts from the trajectory's first error and the given vtune, and g is searched on a grid from 0.25 to 4 and refined about the best point. It returns g and the RMS misfit as a share of the first error. A fit that ends at the edge of the search, a trajectory of fewer than 20 cycles, or one holding a non-numeric value stops it. The loop run is meant to print g as `gain_ratio` and hold it to 0.9 to 1.1. That script has not been changed to call it yet, so no transistor figure exists for it.

On trajectories made by the model itself at g = 1.25 and g = 0.8, the fit returns 1.249 and 0.800.
