# Measurement code tests

import numpy as np
import pytest

from model import measure

RNG_SEED = 20


def uneven_time(stop, points, seed=RNG_SEED):
    """Sorted random sample times from 0 to stop with both ends included."""
    rng = np.random.default_rng(seed)
    inner = np.sort(rng.uniform(0.0, stop, points - 2))
    return np.concatenate(([0.0], inner, [stop]))


def square(t, period, duty, delay=0.0):
    """Square wave between -1 and 1 with the given duty (0 to 1), rising at delay."""
    phase = np.mod((t - delay) / period, 1.0)
    return np.where(phase < duty, 1.0, -1.0)


# crossings

def test_crossings_rise_fall_and_both():
    t = np.linspace(0.0, 4.0, 4001)
    v = np.sin(2 * np.pi * t)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    both = measure.crossings(t, v, 0.0, "both")
    print(f"rise {rise}, fall {fall}")
    np.testing.assert_allclose(rise, [1.0, 2.0, 3.0], atol=1e-6)
    np.testing.assert_allclose(fall, [0.5, 1.5, 2.5, 3.5], atol=1e-6)
    np.testing.assert_allclose(both, np.sort(np.concatenate((rise, fall))))


def test_crossings_interpolate_at_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 3.0, 0.0])
    np.testing.assert_allclose(measure.crossings(t, v, 2.0, "rise"), [1.5])
    np.testing.assert_allclose(measure.crossings(t, v, 2.0, "fall"), [2.0 + 1.0 / 3.0])


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.0, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.0, "fall"), [3.0])


@pytest.mark.parametrize("t, v, edge", [
    ([], [], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    ([0.0, 1.0, 2.0], ["a", "b", "c"], "rise"),
])
def test_crossings_reject_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, edge)


# frequency

def test_frequency_of_uneven_sine():
    f = 3.2e9
    t = uneven_time(20 / f, 20000)
    v = 0.4 * np.sin(2 * np.pi * f * t + 0.3)
    measured = measure.frequency(t, v)
    print(f"frequency {measured / 1e9:.7f} GHz")
    assert measured == pytest.approx(f, rel=1e-4)


def test_frequency_after_start_and_level():
    # the clock changes from 100 to 200 MHz at 100 ns
    t = np.linspace(0.0, 200e-9, 400001)
    phase = np.where(t < 100e-9, 100e6 * t, 10.0 + 200e6 * (t - 100e-9))
    v = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    assert measure.frequency(t, v, level=0.9, start=110e-9) == pytest.approx(200e6, rel=1e-5)
    assert measure.frequency(t, v, level=0.9) < 160e6


def test_frequency_needs_three_crossings():
    t = np.linspace(0.0, 1.9, 1001)
    with pytest.raises(ValueError):
        measure.frequency(t, np.sin(2 * np.pi * t - 0.1))
    with pytest.raises(ValueError):
        measure.frequency(t, np.ones_like(t))


# phase difference

@pytest.mark.parametrize("delay_deg", [10.0, -10.0, 170.0, -170.0, 0.0])
def test_phase_difference_sign(delay_deg):
    f = 3.2e9
    t = uneven_time(30 / f, 30000, seed=3)
    a = np.sin(2 * np.pi * f * t)
    b = np.sin(2 * np.pi * f * t - np.radians(delay_deg))
    measured = measure.phase_difference_deg(t, a, b)
    print(f"b delayed {delay_deg} deg, measured {measured:.4f}")
    assert measured == pytest.approx(delay_deg, abs=0.02)


def test_phase_difference_half_turn():
    t = np.linspace(0.0, 10.0, 100001)
    a = np.sin(2 * np.pi * t)
    assert abs(measure.phase_difference_deg(t, a, -a)) == pytest.approx(180.0, abs=0.01)


def test_wrap_keeps_plus_180():
    wrapped = measure._wrap_degrees(np.array([-180.0, 180.0, 190.0, -190.0, 540.0, 0.0]))
    np.testing.assert_allclose(wrapped, [180.0, 180.0, -170.0, 170.0, 180.0, 0.0])


def test_phase_difference_rejects_bad_input():
    t = np.linspace(0.0, 10.0, 1001)
    a = np.sin(2 * np.pi * t)
    with pytest.raises(ValueError):
        measure.phase_difference_deg(t, a, a[:-1])
    with pytest.raises(ValueError):
        measure.phase_difference_deg(t, a, np.full_like(t, -1.0))
    with pytest.raises(ValueError):
        measure.phase_difference_deg(t, a, a, start=9.5)


# duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.7, 0.5])
def test_duty_cycle_of_square_wave(duty):
    period = 1 / 3.2e9
    t = uneven_time(40 * period, 80000, seed=5)
    v = 0.9 + 0.9 * square(t, period, duty, delay=0.1 * period)
    measured = measure.duty_cycle(t, v, 0.9)
    print(f"duty {duty * 100:.0f}%, measured {measured:.3f}%")
    assert measured == pytest.approx(100 * duty, abs=0.1)


def test_duty_cycle_after_start():
    t = np.linspace(0.0, 20.0, 200001)
    v = np.where(t < 10.0, square(t, 1.0, 0.2), square(t, 1.0, 0.6))
    assert measure.duty_cycle(t, v, 0.0, start=10.5) == pytest.approx(60.0, abs=0.1)


def test_duty_cycle_needs_whole_cycles():
    t = np.linspace(0.0, 1.2, 1001)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, square(t, 1.0, 0.5, delay=0.25), 0.0)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, np.zeros_like(t), 0.5)


# oscillator gain

def test_kvco_fit_quadratic_slope_at_middle():
    vtune = np.array([0.4, 0.6, 0.85, 1.0, 1.3])
    freq = 3.2e9 + 120e6 * (vtune - 0.85) - 40e6 * (vtune - 0.85) ** 2
    slope = measure.kvco_fit(vtune, freq)
    print(f"kvco {slope / 1e6:.3f} MHz/V")
    assert slope == pytest.approx(120e6, rel=1e-9)


def test_kvco_fit_line_and_negative_slope():
    assert measure.kvco_fit([0.4, 1.3], [3.3e9, 3.21e9]) == pytest.approx(-100e6, rel=1e-9)


@pytest.mark.parametrize("vtune, freq", [
    ([0.5], [3.2e9]),
    ([0.5, 0.5], [3.2e9, 3.3e9]),
    ([0.5, 0.6, np.nan], [3.2e9, 3.3e9, 3.4e9]),
    ([0.5, 0.6, 0.7], [3.2e9, np.inf, 3.4e9]),
    ([0.5, 0.6, 0.7], [3.2e9, 3.3e9]),
    ([0.5, 0.5, 0.7], [3.2e9, 3.3e9, 3.4e9]),
])
def test_kvco_fit_rejects_bad_input(vtune, freq):
    with pytest.raises(ValueError):
        measure.kvco_fit(vtune, freq)


# phase error

def test_edge_offsets_picks_nearest_in_both_orders():
    reference = np.array([10.0, 20.0, 30.0])
    # nearer edge after, nearer edge before, and a lone late edge
    assert measure.edge_offsets(reference, [9.0, 10.4])[0] == pytest.approx(0.4)
    assert measure.edge_offsets(reference, [9.7, 10.6])[0] == pytest.approx(-0.3)
    np.testing.assert_allclose(
        measure.edge_offsets(reference, [10.5, 19.8, 31.0]), [0.5, -0.2, 1.0])


def test_edge_offsets_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.edge_offsets([], [1.0])
    with pytest.raises(ValueError):
        measure.edge_offsets([1.0], [])
    with pytest.raises(ValueError):
        measure.edge_offsets([2.0, 1.0], [1.0])
    with pytest.raises(ValueError):
        measure.edge_offsets([1.0], [np.nan])


def test_phase_error_trajectory_lagging_divided_clock():
    period = 10e-9
    t = np.linspace(0.0, 20 * period, 200001)
    reference = 0.9 + 0.9 * square(t, period, 0.5, delay=0.2 * period)
    divided = 0.9 + 0.9 * square(t, period, 0.5, delay=0.2 * period + 0.5e-9)
    times, errors = measure.phase_error_trajectory(t, reference, divided, 0.9)
    print(f"{times.size} edges, error {errors.mean() * 1e9:.4f} ns")
    assert times[0] == pytest.approx(0.2 * period, abs=1e-12)
    np.testing.assert_allclose(errors, 0.5e-9, atol=1e-12)


def test_phase_error_trajectory_leading_divided_clock():
    period = 10e-9
    t = np.linspace(0.0, 20 * period, 200001)
    reference = square(t, period, 0.5, delay=0.2 * period)
    divided = square(t, period, 0.5, delay=0.2 * period - 0.3e-9)
    _, errors = measure.phase_error_trajectory(t, reference, divided, 0.0)
    np.testing.assert_allclose(errors, -0.3e-9, atol=1e-12)


def test_phase_error_trajectory_needs_edges():
    t = np.linspace(0.0, 1.0, 101)
    with pytest.raises(ValueError):
        measure.phase_error_trajectory(t, np.zeros_like(t), np.sin(20 * t), 0.5)


# trajectory comparison

def test_trajectory_difference_picks_worst_in_both_orders():
    times = np.arange(6) * 10e-9
    errors = np.array([0.5, 0.3, 0.1, 0.0, 0.0, 0.0]) * 1e-9
    other = errors + np.array([0.0, 0.02, -0.05, 0.0, 0.01, 0.0]) * 1e-9
    first = measure.trajectory_difference(times, errors, times, other, 0.5e-9)
    second = measure.trajectory_difference(times, other, times, errors, 0.5e-9)
    print(f"difference {first:.3f}% and {second:.3f}%")
    assert first == pytest.approx(10.0)
    assert second == pytest.approx(10.0)


def test_trajectory_difference_interpolates_b():
    times_a = np.array([0.0, 1.0, 2.0, 3.0])
    errors_a = np.array([1.0, 0.5, 0.0, 0.0])
    # b is a's straight line sampled at other times, so it differs only at the corner
    times_b = np.array([0.0, 2.0, 4.0])
    errors_b = np.array([1.0, 0.0, 0.0])
    assert measure.trajectory_difference(times_a, errors_a, times_b, errors_b, 1.0) \
        == pytest.approx(0.0, abs=1e-12)
    assert measure.trajectory_difference(times_a, errors_a, times_b, errors_b - 0.02, -1.0) \
        == pytest.approx(2.0)


def test_trajectory_difference_rejects_bad_input():
    times = np.arange(4.0)
    errors = np.zeros(4)
    with pytest.raises(ValueError):
        measure.trajectory_difference(times, errors, times, errors, 0.0)
    with pytest.raises(ValueError):
        measure.trajectory_difference(times, errors[:-1], times, errors, 1.0)
    with pytest.raises(ValueError):
        measure.trajectory_difference(times, errors, times + 10.0, errors, 1.0)
    with pytest.raises(ValueError):
        measure.trajectory_difference(times, errors, times, np.full(4, np.nan), 1.0)


# supply power

def test_average_power_of_square_current():
    t = np.linspace(0.0, 100e-9, 100001)
    current = np.where(np.mod(t, 10e-9) < 2.5e-9, 20e-3, 0.0)
    voltage = np.full_like(t, 1.8)
    power = measure.average_power(t, current, voltage)
    print(f"power {power * 1e3:.4f} mW")
    assert power == pytest.approx(9e-3, rel=2e-3)


def test_average_power_rejects_reversed_sign_and_bad_input():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(11, -1e-3), np.full(11, 1.8))
    with pytest.raises(ValueError):
        measure.average_power(t, np.full(10, 1e-3), np.full(11, 1.8))
    with pytest.raises(ValueError):
        measure.average_power(t, np.zeros(11), np.full(11, 1.8))
    with pytest.raises(ValueError):
        measure.average_power([], [], [])


# ngspice data files

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    text = "".join(
        f" {t:.8e}  {0.1 * k:.8e}  {t:.8e}  {-0.2 * k:.8e}\n"
        for k, t in enumerate(np.arange(5) * 1e-12))
    data = measure.read_wrdata(write(tmp_path / "run.txt", text), ["vtune", "out"])
    print(f"read {sorted(data)}")
    np.testing.assert_allclose(data["time"], np.arange(5) * 1e-12)
    np.testing.assert_allclose(data["vtune"], 0.1 * np.arange(5))
    np.testing.assert_allclose(data["out"], -0.2 * np.arange(5))


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "0 1 0 2\n1e-12 1 1e-12\n",
    "0 1 0 2\n1e-12 x 1e-12 2\n",
    "0 1 0 2\n1e-12 nan 1e-12 2\n",
    "0 1 0 2\n1e-12 1 2e-12 2\n",
    "time vtune time out\n0 1 0 2\n",
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "run.txt", text), ["vtune", "out"])


def test_read_wrdata_rejects_missing_file_and_names(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["vtune"])
    path = write(tmp_path / "run.txt", "0 1\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, [])
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["time"])


# slope over a window

def test_window_slope_of_a_ramp_with_ripple():
    t = np.linspace(0.0, 200e-9, 20001)
    ripple = 50e-6 * np.sin(2 * np.pi * t / 10e-9)
    slope = measure.window_slope(t, 0.9 - 3.9e3 * t + ripple, 0.0, 200e-9)
    print(f"slope {slope:.5g} V/s")
    assert slope == pytest.approx(-3.9e3, rel=0.01)
    assert measure.window_slope(t, 0.9 + 3.9e3 * t, 100e-9, 200e-9) == pytest.approx(3.9e3, rel=1e-6)


def test_window_slope_reads_only_its_window():
    t = np.linspace(0.0, 2.0, 2001)
    v = np.where(t < 1.0, 5.0 * t, 5.0 - 2.0 * (t - 1.0))
    assert measure.window_slope(t, v, 1.0, 2.0) == pytest.approx(-2.0, rel=1e-9)
    assert measure.window_slope(t, v, 0.0, 0.9) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(0.0, 0.005), (0.5, 0.5), (0.9, 0.1), (0.5, 3.0)])
def test_window_slope_rejects_short_or_uncovered_windows(start, stop):
    t = np.linspace(0.0, 1.0, 101)
    with pytest.raises(ValueError):
        measure.window_slope(t, t, start, stop)


def test_window_slope_rejects_garbled_samples():
    t = np.linspace(0.0, 1.0, 101)
    v = t.copy()
    v[50] = np.nan
    with pytest.raises(ValueError):
        measure.window_slope(t, v, 0.0, 1.0)


# detector input skew

def delayed_clock(t, period, delay, edge):
    """Clock of 0 to 1 with linear edges of the given 0 to 100% time, rising at delay in every period."""
    phase = np.mod(t - delay + edge / 2, period)
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    return rising - falling


def test_input_skew_with_known_delays():
    period = 10e-9
    t = np.arange(0.0, 25 * period, 1e-12)
    reference = delayed_clock(t, period, 2e-9, 100e-12)
    reference_pin = delayed_clock(t, period, 2e-9 + 89e-12, 30e-12)
    divided = delayed_clock(t, period, 2e-9 - 37e-12, 50e-12)
    divided_pin = delayed_clock(t, period, 2e-9 - 37e-12 + 119e-12, 30e-12)
    skew = measure.input_skew(t, reference, reference_pin, divided, divided_pin, 0.5, 20)
    print(f"skew {skew * 1e12:.3f} ps")
    assert skew == pytest.approx(-30e-12, abs=0.1e-12)
    swapped = measure.input_skew(t, divided, divided_pin, reference, reference_pin, 0.5, 20)
    assert swapped == pytest.approx(30e-12, abs=0.1e-12)


def test_edge_delays_take_the_last_cycles():
    period = 10e-9
    t = np.arange(0.0, 12 * period, 1e-12)
    source = delayed_clock(t, period, 1e-9, 50e-12)
    late = np.where(t > 6 * period, 200e-12, 100e-12)
    target = delayed_clock(t - late, period, 1e-9, 50e-12)
    delays = measure.edge_delays(t, source, target, 0.5, 4)
    np.testing.assert_allclose(delays, np.full(4, 200e-12), rtol=0, atol=0.1e-12)


def test_edge_delays_need_enough_paired_edges():
    period = 10e-9
    t = np.arange(0.0, 5 * period, 1e-12)
    source = delayed_clock(t, period, 1e-9, 50e-12)
    with pytest.raises(ValueError):
        measure.edge_delays(t, source, delayed_clock(t, period, 1.1e-9, 50e-12), 0.5, 10)
    with pytest.raises(ValueError):
        measure.edge_delays(t, source, np.zeros(t.size), 0.5, 1)
    with pytest.raises(ValueError):
        measure.edge_delays(t, source, source, 0.5, 0)


def test_high_widths_of_known_pulses():
    t = np.arange(0.0, 50e-9, 1e-12)
    phase = np.mod(t - 1e-9, 10e-9)
    v = np.where(phase < 420e-12, 1.8, 0.0)
    widths = measure.high_widths(t, v, 0.9)
    print(f"widths {widths * 1e12}")
    assert widths.size == 5
    np.testing.assert_allclose(widths, 420e-12, rtol=0, atol=2e-12)
    with pytest.raises(ValueError):
        measure.high_widths(t, np.zeros(t.size), 0.9)
