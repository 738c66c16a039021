# Loop-gain ratio tests

import dataclasses

import numpy as np
import pytest

from model import agreement, loop, timestep

PLAN = loop.LoopParameters(icp=740e-6, kvco=120e6, r1=6.2e3, c1=56e-12, c2=1.0e-12,
                           r3=1e3, c3=0.2e-12, cvt=0.8e-12, n=32, fref=100e6)
VTUNE = 0.85
START = 17e-9


def trajectory(ratio, error=0.5e-9, duration=1.2e-6, curve=None):
    """Model run with its Icp scaled by ratio, its times moved as a transistor run's would be."""
    run = timestep.simulate(dataclasses.replace(PLAN, icp=PLAN.icp * ratio), VTUNE, error,
                            duration=duration, curve=curve)
    return run.times + START, run.errors


@pytest.mark.parametrize("ratio", [1.25, 0.8])
def test_ratio_comes_back(ratio):
    times, errors = trajectory(ratio)
    fitted, residual = agreement.loop_gain_ratio(PLAN, VTUNE, times, errors)
    print(f"made at {ratio}, fitted {fitted:.4f}, residual {100 * residual:.3f}% of the first error")
    assert fitted == pytest.approx(ratio, abs=0.02)
    assert residual < 0.01


def test_ratio_of_a_leading_start_and_a_curved_tuning():
    vtune_points = np.linspace(0.4, 1.3, 9)
    curve = timestep.oscillator_curve(vtune_points, 3.2e9 + 60e6 * np.tanh((vtune_points - VTUNE) / 0.4) / 0.5)
    times, errors = trajectory(1.15, error=-0.3e-9, curve=curve)
    fitted, residual = agreement.loop_gain_ratio(PLAN, VTUNE, times, errors, curve=curve)
    print(f"leading start on a curved tuning: fitted {fitted:.4f}")
    assert fitted == pytest.approx(1.15, abs=0.02)


def test_residual_grows_with_a_shape_the_gain_cannot_fit():
    # an offset that no loop gain makes must leave a residual of its own size
    times, errors = trajectory(1.0)
    fitted, residual = agreement.loop_gain_ratio(PLAN, VTUNE, times, errors + 50e-12)
    print(f"with a 50 ps offset: fitted {fitted:.4f}, residual {100 * residual:.2f}%")
    assert residual > 0.05


def test_ratio_rejects_garbled_and_short_trajectories():
    times, errors = trajectory(1.0)
    with pytest.raises(ValueError):
        agreement.loop_gain_ratio(PLAN, VTUNE, times[:10], errors[:10])
    with pytest.raises(ValueError):
        agreement.loop_gain_ratio(PLAN, VTUNE, times, errors[:-1])
    garbled = errors.copy()
    garbled[30] = np.nan
    with pytest.raises(ValueError):
        agreement.loop_gain_ratio(PLAN, VTUNE, times, garbled)
    with pytest.raises(ValueError):
        agreement.loop_gain_ratio(PLAN, VTUNE, times[::-1], errors)
    with pytest.raises(ValueError):
        agreement.loop_gain_ratio(PLAN, VTUNE, times, np.zeros_like(errors))
    with pytest.raises(ValueError):
        agreement.loop_gain_ratio(PLAN, VTUNE, times, ["x"] * times.size)


def test_ratio_outside_the_search_fails():
    times, errors = trajectory(6.0)
    with pytest.raises(ValueError):
        agreement.loop_gain_ratio(PLAN, VTUNE, times, errors)


# gain and offset fitted together

def pump_trajectory(ratio, offset, up_gain=1.0, down_gain=1.0, error=0.3e-9, duration=0.8e-6):
    """Model run with its pump's UP and DN currents scaled apart and a static offset."""
    icp = PLAN.icp * ratio
    run = timestep.simulate(PLAN, VTUNE, error, duration=duration, up_current=icp * up_gain,
                            down_current=icp * down_gain, offset=offset)
    return run.times + START, run.errors


@pytest.mark.parametrize("ratio, offset", [(0.8, 15e-12), (1.25, -12e-12)])
def test_gain_and_offset_come_back(ratio, offset):
    times, errors = pump_trajectory(ratio, offset, up_gain=1.0, down_gain=0.88)
    fit = agreement.fit_loop_gain(PLAN, VTUNE, times, errors, up_gain=1.0, down_gain=0.88)
    print(f"made at {ratio} and {offset * 1e12:+.0f} ps, fitted {fit.ratio:.4f} and {fit.offset * 1e12:+.2f} ps, "
          f"residual {100 * fit.residual:.3f}%")
    assert fit.ratio == pytest.approx(ratio, abs=0.01)
    assert fit.offset == pytest.approx(offset, abs=1e-12)
    assert fit.residual < 0.005


def test_unequal_gains_matter():
    # a weak DN side shows only after the overshoot, which a single gain on both sides cannot follow
    times, errors = pump_trajectory(1.0, 8e-12, up_gain=1.0, down_gain=0.6)
    right = agreement.fit_loop_gain(PLAN, VTUNE, times, errors, up_gain=1.0, down_gain=0.6)
    equal = agreement.fit_loop_gain(PLAN, VTUNE, times, errors)
    swapped = agreement.fit_loop_gain(PLAN, VTUNE, times, errors, up_gain=0.6, down_gain=1.0)
    for name, fit in (("right", right), ("equal", equal), ("swapped", swapped)):
        print(f"{name} gains: ratio {fit.ratio:.4f}, offset {fit.offset * 1e12:+.2f} ps, "
              f"residual {100 * fit.residual:.3f}%")
    assert right.ratio == pytest.approx(1.0, abs=0.01)
    assert right.residual < 0.002
    assert equal.residual > 5 * right.residual
    assert swapped.residual > 5 * right.residual
    assert abs(swapped.ratio - 1.0) > 0.2


def test_held_offset_is_not_fitted():
    times, errors = pump_trajectory(1.0, 10e-12)
    held = agreement.fit_loop_gain(PLAN, VTUNE, times, errors, free_offset=False, offset=10e-12)
    missing = agreement.fit_loop_gain(PLAN, VTUNE, times, errors, free_offset=False)
    print(f"offset held at 10 ps: residual {100 * held.residual:.3f}%, held at 0: {100 * missing.residual:.3f}%")
    assert held.offset == 10e-12 and missing.offset == 0.0
    assert held.ratio == pytest.approx(1.0, abs=0.01)
    assert missing.residual > 0.02 > 0.002 > held.residual


def test_fit_rejects_garbled_input():
    times, errors = pump_trajectory(1.0, 0.0)
    garbled = errors.copy()
    garbled[25] = np.inf
    with pytest.raises(ValueError):
        agreement.fit_loop_gain(PLAN, VTUNE, times, garbled)
    with pytest.raises(ValueError):
        agreement.fit_loop_gain(PLAN, VTUNE, times, errors, down_gain=0.0)
    with pytest.raises(ValueError):
        agreement.fit_loop_gain(PLAN, VTUNE, times, errors, up_gain=float("nan"))
    with pytest.raises(ValueError):
        agreement.fit_loop_gain(PLAN, VTUNE, times, errors, free_offset=False, offset=0.2e-9)
    with pytest.raises(ValueError):
        agreement.fit_loop_gain(PLAN, VTUNE, times[:-2], errors)
