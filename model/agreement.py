# Loop-gain ratio of the model against a transistor run

import math
from typing import NamedTuple

import numpy as np
from scipy import optimize

from model import measure, timestep

MIN_CYCLES = 20
RATIO_BOUNDS = (0.25, 4.0)
OFFSET_SHARE = 0.5


class GainFit(NamedTuple):
    """Factor on the model's Icp, static phase offset in s, and RMS misfit as a share of the first error."""

    ratio: float
    offset: float
    residual: float


def fit_loop_gain(params, vtune, times, errors, curve=None, nodes=None, up_gain=1.0, down_gain=1.0,
                  free_offset=True, offset=0.0, servo_gain=0.0, servo_overlap=0.0):
    """Fit the model's loop gain, and optionally a static phase offset, to a phase-error trajectory.

    The model starts from the trajectory's first error and the given vtune, like the run it is
    compared with, or from the filter's node voltages where nodes gives them. Its pump drives
    Icp times up_gain while UP is the longer pulse and Icp times down_gain while DN is, both
    times the fitted ratio. The offset is the error at which the detector and pump give no net
    charge (positive when the divided clock lags), as the pump bench defines it. It is fitted
    when free_offset is set and held at offset otherwise. servo_gain and servo_overlap go to the
    model as they are.
    """
    times = measure._increasing(measure._vector(times, "times", MIN_CYCLES), "times", strict=True)
    errors = measure._vector(errors, "errors", MIN_CYCLES)
    if times.size != errors.size:
        raise ValueError(f"times has {times.size} points and errors has {errors.size}")
    first = float(errors[0])
    if first == 0.0:
        raise ValueError("the trajectory starts without a phase error, so it carries no loop gain")
    vtune = measure._scalar(vtune, "vtune")
    up_gain = measure._scalar(up_gain, "up_gain")
    down_gain = measure._scalar(down_gain, "down_gain")
    offset = measure._scalar(offset, "offset")
    if up_gain <= 0 or down_gain <= 0:
        raise ValueError("the UP and DN charge gains must be positive")
    duration = float(times[-1] - times[0]) + 0.5 / params.fref
    offset_limit = OFFSET_SHARE * abs(first)
    if abs(offset) >= offset_limit:
        raise ValueError(f"an offset of {offset * 1e12:.1f} ps leaves no step to fit")

    def misses(log_ratio, shift):
        scale = params.icp * math.exp(log_ratio)
        model = timestep.simulate(params, vtune, first, duration=duration, curve=curve, nodes=nodes,
                                  up_current=scale * up_gain, down_current=scale * down_gain,
                                  servo_gain=servo_gain, servo_overlap=servo_overlap, offset=shift)
        return np.interp(times, np.asarray(model.times) + times[0], np.asarray(model.errors)) - errors

    def misfit(log_ratio, shift=offset):
        return float(np.sqrt(np.mean(misses(log_ratio, shift) ** 2)))

    # search a coarse grid of ratios
    low, high = math.log(RATIO_BOUNDS[0]), math.log(RATIO_BOUNDS[1])
    grid = np.linspace(low, high, 25)
    values = [misfit(value) for value in grid]
    best = int(np.argmin(values))
    if best in (0, grid.size - 1):
        raise ValueError(f"the best loop-gain ratio lies at the search's edge ({math.exp(grid[best]):.3g})")

    # refine the ratio alone
    if not free_offset:
        refined = optimize.minimize_scalar(misfit, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                                           options={"xatol": 1e-4})
        return GainFit(math.exp(refined.x), offset, float(refined.fun) / abs(first))

    # refine ratio and offset together
    # Scale the misses by the first error and the offset to ps, because least_squares stops on
    # absolute gradient and step tolerances and would not move from misses in seconds.
    limit_ps = offset_limit * 1e12
    fit = optimize.least_squares(lambda x: misses(x[0], x[1] * 1e-12) / abs(first), [grid[best], offset * 1e12],
                                 bounds=([low, -limit_ps], [high, limit_ps]), diff_step=1e-3,
                                 xtol=1e-8, max_nfev=200)
    if not fit.success:
        raise ValueError(f"the gain and offset fit did not converge: {fit.message}")
    log_ratio, shift_ps = fit.x
    if min(log_ratio - low, high - log_ratio) < 1e-3:
        raise ValueError(f"the best loop-gain ratio lies at the search's edge ({math.exp(log_ratio):.3g})")
    if limit_ps - abs(shift_ps) < 1e-3 * limit_ps:
        raise ValueError(f"the fitted offset lies at its bound ({shift_ps:.1f} ps)")
    shift = float(shift_ps) * 1e-12
    return GainFit(math.exp(log_ratio), shift, misfit(log_ratio, shift) / abs(first))


def loop_gain_ratio(params, vtune, times, errors, curve=None, nodes=None):
    """Scalar g on the model's DC Icp that best fits a phase-error trajectory, and the fit's residual.

    The residual is the RMS difference over the run as a share of the first error.
    """
    fit = fit_loop_gain(params, vtune, times, errors, curve=curve, nodes=nodes, free_offset=False)
    return fit.ratio, fit.residual
