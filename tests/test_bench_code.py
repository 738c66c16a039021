# Bench code behind the binding rows

import numpy as np
import pytest

from benches import divider, pump
from model import measure

INPUT = 4e9
VDD = 1.8


def divider_waves(half_ratio=2, div_ratio=32, points_per_cycle=40):
    """Synthetic divider run: CML halves as a sine, div as a square wave at fin / div_ratio."""
    stop = divider.RESET_RELEASE + (divider.SETTLE_PERIODS + divider.MEASURED_PERIODS + 0.5) * 32 / INPUT
    time = np.linspace(0.0, stop, int(stop * INPUT * points_per_cycle))
    half = np.sin(2 * np.pi * INPUT / half_ratio * time)
    square = np.where(np.sin(2 * np.pi * INPUT / div_ratio * time + 0.3) > 0, VDD, 0.0)
    return {"time": time, "half_p": 0.2 * half, "half_n": -0.2 * half, "div": square,
            "vdda": np.full_like(time, VDD), "supply": np.full_like(time, -5e-3)}


# divider check
def test_divider_accepts_division_by_32():
    assert divider.divides_correctly(divider_waves(), INPUT)


@pytest.mark.parametrize("half_ratio, div_ratio", [(2, 16), (2, 64), (1, 32), (4, 32), (2, 30), (2, 34)])
def test_divider_refuses_other_ratios(half_ratio, div_ratio):
    print(f"halves at fin/{half_ratio}, div at fin/{div_ratio}")
    assert not divider.divides_correctly(divider_waves(half_ratio, div_ratio), INPUT)


def test_divider_refuses_a_quiet_or_garbled_run():
    waves = divider_waves()
    waves["div"] = np.zeros_like(waves["time"])
    assert not divider.divides_correctly(waves, INPUT)
    waves = divider_waves()
    waves["half_p"] = waves["half_p"].copy()
    waves["half_p"][100] = np.nan
    assert not divider.divides_correctly(waves, INPUT)
    waves = divider_waves()
    del waves["div"]
    with pytest.raises(KeyError):
        divider.divides_correctly(waves, INPUT)


# supply power
def test_average_power_weights_uneven_steps():
    # dense samples in the 30 mA burst and sparse ones outside must not bias the mean
    t = np.concatenate([np.linspace(0, 10e-9, 1001), np.linspace(10.1e-9, 40e-9, 11)])
    current = np.where(t <= 10e-9, 30e-3, 10e-3)
    power = measure.average_power(t, current, np.full_like(t, VDD))
    expected = VDD * (30e-3 * 10e-9 + 20e-3 * 0.1e-9 + 10e-3 * 29.9e-9) / 40e-9
    print(f"power {power * 1e3:.4f} mW, expected {expected * 1e3:.4f} mW")
    assert power == pytest.approx(expected, rel=1e-6)


def test_average_power_follows_voltage():
    t = np.linspace(0, 1e-6, 101)
    low = measure.average_power(t, np.full_like(t, 10e-3), np.full_like(t, 1.71))
    high = measure.average_power(t, np.full_like(t, 10e-3), np.full_like(t, 1.89))
    assert low == pytest.approx(17.1e-3)
    assert high == pytest.approx(18.9e-3)


# model against transistors
def test_trajectory_difference_of_a_gain_error():
    times = np.arange(50) * 10e-9
    transistors = 0.5e-9 * np.exp(-times / 150e-9)
    model = 0.5e-9 * np.exp(-times / 100e-9)
    expected = 100 * np.max(np.abs(transistors - model)) / 0.5e-9
    forward = measure.trajectory_difference(times, transistors, times, model, 0.5e-9)
    backward = measure.trajectory_difference(times, model, times, transistors, 0.5e-9)
    print(f"difference {forward:.3f}% and {backward:.3f}%, expected {expected:.3f}%")
    assert expected > 10
    assert forward == pytest.approx(expected, rel=1e-9)
    assert backward == pytest.approx(expected, rel=1e-9)


# lock error
def test_lock_error_takes_last_cycles_in_both_orders():
    errors = np.array([500, 200, -80, 30, -12, 7, -4]) * 1e-12
    assert measure.lock_error(errors, 3) == pytest.approx(12e-12, abs=1e-16)
    assert measure.lock_error(errors, 4) == pytest.approx(30e-12, abs=1e-16)
    assert measure.lock_error(errors[::-1], 3) == pytest.approx(500e-12, abs=1e-16)
    assert measure.lock_error(-errors, 1) == pytest.approx(4e-12, abs=1e-16)


def test_lock_error_rejects_short_or_garbled_input():
    errors = np.array([10.0, 5.0, 2.0]) * 1e-12
    with pytest.raises(ValueError):
        measure.lock_error(errors, 4)
    with pytest.raises(ValueError):
        measure.lock_error(errors, 0)
    with pytest.raises(ValueError):
        measure.lock_error(errors, 1.5)
    with pytest.raises(ValueError):
        measure.lock_error([1e-12, float("nan")], 1)
    with pytest.raises(ValueError):
        measure.lock_error([], 1)


# pump current from synthetic results
def pump_results():
    """Codes 0, 8 and 15 of a pump with I0 = 400 uA, UP 2% above DN, and a 5% slope over vtune."""
    results = {}
    for code in (0, 8, 15):
        nominal = 400e-6 * (1 + code / 16)
        results[code] = {
            "up": {v: 1.01 * nominal * (1 + 0.05 * (v - 0.85)) for v in (0.4, 0.85, 1.3)},
            "dn": {v: 0.99 * nominal * (1 + 0.05 * (v - 0.85)) for v in (0.4, 0.85, 1.3)},
        }
    return results


@pytest.mark.parametrize("code, vtune, expected", [
    (0, 0.85, 400e-6), (8, 0.85, 600e-6), (15, 0.85, 775e-6), (4, 0.85, 500e-6),
    (8, 1.3, 600e-6 * 1.0225), (8, 0.4, 600e-6 * 0.9775), (12, 0.625, 700e-6 * 0.98875)])
def test_icp_at_known_points(code, vtune, expected):
    icp = pump.icp_at(code, vtune, pump_results())
    print(f"code {code} at {vtune} V: {icp * 1e6:.3f} uA")
    assert icp == pytest.approx(expected, rel=1e-9)


def test_icp_at_rejects_points_outside_the_measurement():
    with pytest.raises(ValueError):
        pump.icp_at(8, 1.4, pump_results())
    with pytest.raises(ValueError):
        pump.icp_at(16, 0.85, pump_results())
