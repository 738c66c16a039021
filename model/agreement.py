# Loop-gain ratio of the model against a transistor run

import dataclasses
import math

import numpy as np
from scipy import optimize

from model import measure, timestep

MIN_CYCLES = 20
RATIO_BOUNDS = (0.25, 4.0)


def loop_gain_ratio(params, vtune, times, errors, curve=None, nodes=None):
    """Scalar g on the model's Icp that best fits a phase-error trajectory, and the fit's residual.

    The model starts from the trajectory's first error and the given vtune, like the run it is
    compared with, or from the filter's node voltages where nodes gives them. The residual is
    the RMS difference over the run as a share of the first error.
    """
    times = measure._increasing(measure._vector(times, "times", MIN_CYCLES), "times", strict=True)
    errors = measure._vector(errors, "errors", MIN_CYCLES)
    if times.size != errors.size:
        raise ValueError(f"times has {times.size} points and errors has {errors.size}")
    first = float(errors[0])
    if first == 0.0:
        raise ValueError("the trajectory starts without a phase error, so it carries no loop gain")
    vtune = measure._scalar(vtune, "vtune")
    duration = float(times[-1] - times[0]) + 0.5 / params.fref

    def misfit(log_ratio):
        scaled = dataclasses.replace(params, icp=params.icp * math.exp(log_ratio))
        model = timestep.simulate(scaled, vtune, first, duration=duration, curve=curve, nodes=nodes)
        model_errors = np.interp(times, np.asarray(model.times) + times[0], np.asarray(model.errors))
        return float(np.sqrt(np.mean((model_errors - errors) ** 2)))

    # search a coarse grid of ratios, then refine about the best
    grid = np.linspace(math.log(RATIO_BOUNDS[0]), math.log(RATIO_BOUNDS[1]), 25)
    values = [misfit(value) for value in grid]
    best = int(np.argmin(values))
    if best in (0, grid.size - 1):
        raise ValueError(f"the best loop-gain ratio lies at the search's edge ({math.exp(grid[best]):.3g})")
    refined = optimize.minimize_scalar(misfit, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                                       options={"xatol": 1e-4})
    return math.exp(refined.x), refined.fun / abs(first)
