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
