# Time-stepped loop model tests

import dataclasses
import time

import numpy as np
import pytest
from scipy import linalg, optimize

from model import loop, timestep

PLAN = loop.LoopParameters(icp=740e-6, kvco=120e6, r1=6.2e3, c1=56e-12, c2=1.0e-12,
                           r3=1e3, c3=0.2e-12, cvt=0.8e-12, n=32, fref=100e6)
VTUNE = 0.85


def sampled_loop(params, error, cycles):
    """Phase error per cycle of a linear loop whose pump charge lands at each reference edge."""
    capacitance = np.array([params.c2, params.c1, params.c3_total])
    g1, g3 = 1 / params.r1, 1 / params.r3
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])

    # one period of exp(A t) and of its integral from one augmented exponential
    augmented = np.zeros((6, 6))
    augmented[:3, :3] = -conductance / capacitance[:, None]
    augmented[:3, 3:] = np.eye(3)
    exponential = linalg.expm(augmented * params.tref)
    transition, integral = exponential[:3, :3], exponential[:3, 3:]

    # charge, then a period of tuning
    voltage = np.zeros(3)
    errors = [error]
    for _ in range(cycles - 1):
        voltage[0] += params.icp * errors[-1] / params.c2
        area = (integral @ voltage)[2]
        voltage = transition @ voltage
        errors.append(errors[-1] - params.kvco * area / (params.n * params.fref))
    return np.array(errors)


# linear response

@pytest.mark.parametrize("error, tolerance", [(10e-12, 1e-4), (-10e-12, 1e-4), (0.5e-9, 5e-3)])
def test_matches_sampled_linear_loop(error, tolerance):
    run = timestep.simulate(PLAN, VTUNE, error, duration=1.2e-6)
    expected = sampled_loop(PLAN, error, run.times.size)
    worst = np.max(np.abs(run.errors - expected)) / abs(error)
    print(f"step {error * 1e12:.0f} ps: {run.times.size} cycles, worst difference {100 * worst:.4f}% of the step")
    assert worst < tolerance


def test_matches_continuous_step_response():
    # Each cycle's charge lands at its reference edge, which is the continuous pump current
    # summed over the cycle centred on that edge, so edge k is compared at (k + 1/2) Tref.
    error = 10e-12
    run = timestep.simulate(PLAN, VTUNE, error, duration=1.2e-6)
    continuous = dataclasses.replace(PLAN, sampling_delay=False)
    expected = error * loop.phase_error_step(continuous, run.times + PLAN.tref / 2)
    worst = np.max(np.abs(run.errors - expected)) / error
    print(f"worst difference from the continuous response {100 * worst:.3f}% of the step")
    assert worst < 0.02

    # the half-period delay used for the phase margin must not understate the undershoot
    delayed = error * loop.phase_error_step(PLAN, run.times)
    print(f"undershoot {run.errors.min() / error:.4f} here, {delayed.min() / error:.4f} with the delay")
    assert delayed.min() <= run.errors.min()


def test_small_step_settles():
    error = 10e-12
    run = timestep.simulate(PLAN, VTUNE, error, duration=1.2e-6)
    settled = timestep.settle_time(run.times, run.errors, 0.01 * error)
    print(f"within 1% of a 10 ps step after {settled * 1e9:.0f} ns, last vtune {run.vtune[-1]:.6f} V")
    assert settled < 1.2e-6
    assert run.vtune[-1] == pytest.approx(VTUNE, abs=1e-5)


# sign of the correction

def test_lagging_divider_speeds_up_oscillator():
    run = timestep.simulate(PLAN, VTUNE, 0.5e-9, duration=0.2e-6)
    print(f"vtune {run.vtune[:3]}, error {run.errors[:3] * 1e12} ps")
    assert run.errors[0] == pytest.approx(0.5e-9, rel=1e-3, abs=1e-15)
    assert run.vtune[1] > VTUNE
    assert run.errors[1] < run.errors[0]


def test_leading_divider_slows_oscillator():
    run = timestep.simulate(PLAN, VTUNE, -0.5e-9, duration=0.2e-6)
    assert run.errors[0] == pytest.approx(-0.5e-9, rel=1e-3, abs=1e-15)
    assert run.vtune[1] < VTUNE
    assert run.errors[1] > run.errors[0]


def test_negative_kvco_turns_pump_over():
    params = dataclasses.replace(PLAN, kvco=-120e6)
    run = timestep.simulate(params, VTUNE, 0.5e-9, duration=1.2e-6)
    print(f"negative Kvco: vtune {run.vtune[1]:.4f} V after one cycle, last error {run.errors[-1] * 1e12:.2f} ps")
    assert run.vtune[1] < VTUNE
    assert abs(run.errors[-1]) < 5e-12


# reference step

@pytest.mark.parametrize("share", [0.005, -0.005])
def test_reference_step_relocks(share):
    start = 0.2e-6

    def schedule(t):
        return np.where(np.asarray(t) < start, PLAN.fref, PLAN.fref * (1 + share))

    run = timestep.simulate(PLAN, VTUNE, 0.0, schedule, duration=4e-6)
    relock = timestep.settle_time(run.times, run.errors, 20e-12) - start
    expected = VTUNE + share * PLAN.n * PLAN.fref / PLAN.kvco
    peak = run.errors[np.argmax(np.abs(run.errors))]
    print(f"step {share:+.1%}: peak error {peak * 1e12:.1f} ps, under 20 ps {relock * 1e6:.3f} us "
          f"after the step, vtune {run.vtune[-1]:.5f} V against {expected:.5f}")
    assert np.sign(peak) == np.sign(share)
    assert 0 < relock < 2e-6
    assert run.vtune[-1] == pytest.approx(expected, abs=1e-4)


# pump and detector

def test_pump_mismatch_leaves_static_error():
    # with UP 20 uA strong, DN must stay on longer by reset * (UP - DN) / DN
    up, down, reset = 760e-6, 740e-6, 200e-12
    run = timestep.simulate(PLAN, VTUNE, 0.0, duration=3e-6, up_current=up, down_current=down,
                            reset_width=reset)
    expected = -reset * (up - down) / down
    print(f"static error {run.errors[-1] * 1e12:.3f} ps against {expected * 1e12:.3f}")
    assert run.errors[-1] == pytest.approx(expected, rel=1e-3, abs=1e-17)


def test_watchdog_holds_vtune_through_dropout():
    # DN stays set for one divided cycle before the hold rises, so vtune drops by about that charge
    def schedule(t):
        t = np.asarray(t)
        return np.where((t > 0.5e-6) & (t < 2.5e-6), 0.0, PLAN.fref)

    run = timestep.simulate(PLAN, VTUNE, 0.0, schedule, duration=2.6e-6, watchdog=True)
    index = np.searchsorted(run.times, 2.5e-6)
    drop = run.vtune[index - 1] - run.vtune[index]
    one_cycle = PLAN.icp * PLAN.tref / (PLAN.c1 + PLAN.c2 + PLAN.c3_total)
    print(f"vtune drop over the dropout {drop * 1e3:.1f} mV, one cycle of DN {one_cycle * 1e3:.1f} mV")
    assert run.times[index] - run.times[index - 1] > 1.9e-6
    assert drop == pytest.approx(one_cycle, rel=0.1)


# tuning curve

def test_measured_curve_through_a_line_matches_linear_gain():
    slope = PLAN.kvco
    vtune_points = np.array([0.4, 0.7, 0.85, 1.0, 1.3])
    curve = timestep.oscillator_curve(vtune_points, PLAN.n * PLAN.fref + slope * (vtune_points - VTUNE))
    linear = timestep.simulate(PLAN, VTUNE, 0.5e-9, duration=0.6e-6)
    measured = timestep.simulate(PLAN, VTUNE, 0.5e-9, duration=0.6e-6, curve=curve)
    print(f"largest difference {np.max(np.abs(linear.errors - measured.errors)):.2e} s")
    np.testing.assert_allclose(measured.errors, linear.errors, rtol=0, atol=1e-16)


def test_curved_tuning_follows_local_gain():
    # halve the gain at lock by a curve and the loop must settle about twice as slowly
    vtune_points = np.linspace(0.4, 1.3, 10)
    centre = PLAN.n * PLAN.fref
    curve = timestep.oscillator_curve(vtune_points, centre + 60e6 * (vtune_points - VTUNE)
                                      + 20e6 * (vtune_points - VTUNE) ** 2)
    half = dataclasses.replace(PLAN, kvco=60e6)
    run = timestep.simulate(half, VTUNE, 10e-12, duration=1.2e-6, curve=curve)
    linear = timestep.simulate(half, VTUNE, 10e-12, duration=1.2e-6)
    worst = np.max(np.abs(run.errors - linear.errors)) / 10e-12
    print(f"curved against straight at 60 MHz/V: worst {100 * worst:.3f}% of the step")
    assert worst < 0.01


def test_oscillator_curve_extends_linearly():
    curve = timestep.oscillator_curve([0.4, 0.85, 1.3], [3.1e9, 3.2e9, 3.28e9])
    assert curve(0.85) == pytest.approx(3.2e9)
    assert curve(1.4) - curve(1.3) == pytest.approx(curve(1.5) - curve(1.4), rel=1e-9)
    assert curve(0.2) < curve(0.3) < 3.1e9
    with pytest.raises(ValueError):
        timestep.oscillator_curve([0.4, 0.4], [3.1e9, 3.2e9])
    with pytest.raises(ValueError):
        timestep.oscillator_curve([0.4, 0.8, 1.2], [3.1e9, np.nan, 3.2e9])


# runtime

def test_runtime_of_the_transistor_run_length():
    started = time.process_time()
    timestep.simulate(PLAN, VTUNE, 0.5e-9, duration=1.2e-6)
    spent = time.process_time() - started
    print(f"1.2 us of loop time in {spent:.3f} s")
    assert spent < 0.5


# settle time and bad input

def test_settle_time_picks_last_excursion():
    times = np.arange(6) * 10e-9
    assert timestep.settle_time(times, np.array([5, 3, 0.5, 2, 0.5, 0.1]) * 1e-12, 1e-12) == pytest.approx(40e-9)
    assert timestep.settle_time(times, np.array([5, 0.5, 0.5, 0.2, 0.1, 0.1]) * 1e-12, 1e-12) == pytest.approx(10e-9)
    assert timestep.settle_time(times, np.full(6, 0.1e-12), 1e-12) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        timestep.settle_time(times, np.array([5, 0.5, 0.5, 0.2, 0.1, 3]) * 1e-12, 1e-12)
    with pytest.raises(ValueError):
        timestep.settle_time(times, np.full(5, 0.1e-12), 1e-12)


@pytest.mark.parametrize("changes, error", [
    ({}, 6e-9),
    ({}, float("nan")),
    ({"c2": 0.0, "c3": 0.0, "cvt": 0.0}, 0.5e-9),
])
def test_simulate_rejects_bad_input(changes, error):
    params = dataclasses.replace(PLAN, **changes)
    with pytest.raises(ValueError):
        timestep.simulate(params, VTUNE, error, duration=0.1e-6)


def test_simulate_rejects_curve_below_zero():
    curve = timestep.oscillator_curve([0.5, 1.0], [0.5e9, 3.2e9])
    with pytest.raises(ValueError):
        timestep.simulate(PLAN, 0.2, 0.5e-9, duration=0.1e-6, curve=curve)


# S-shaped varactor curve

def s_curve_width(ratio=1.4, half_window=0.45):
    """Width w of f0 + A tanh((v - centre)/w) whose mid-window slope is ratio times its chord."""
    x = optimize.brentq(lambda x: x / np.tanh(x) - ratio, 0.1, 5.0)
    return half_window / x


def test_s_curve_slope_is_local_not_chord():
    width = s_curve_width()
    amplitude = 60e6
    points = np.linspace(0.4, 1.3, 9)
    curve = timestep.oscillator_curve(points, 3.2e9 + amplitude * np.tanh((points - VTUNE) / width))
    local = amplitude / width
    chord = float(curve(1.3) - curve(0.4)) / 0.9
    measured = float(curve.derivative(VTUNE))
    print(f"local {local / 1e6:.1f} MHz/V, chord {chord / 1e6:.1f} MHz/V, from nine points {measured / 1e6:.1f} MHz/V")
    assert local / chord == pytest.approx(1.4, rel=1e-3)
    assert measured == pytest.approx(local, rel=0.03)

    # off centre as well, where the slope has fallen
    off = VTUNE + 0.2
    expected = local / np.cosh(0.2 / width) ** 2
    assert float(curve.derivative(off)) == pytest.approx(expected, rel=0.03)
    assert float(curve(off)) == pytest.approx(3.2e9 + amplitude * np.tanh(0.2 / width), abs=0.2e6)


def test_curve_refuses_a_turn_over():
    points = np.linspace(0.4, 1.3, 9)
    with pytest.raises(ValueError):
        timestep.oscillator_curve(points, 3.2e9 + 40e6 * np.sin(4 * points))


def test_curve_with_a_flat_end_stays_monotone():
    # the last points of a varactor's S-curve barely move, which a spline overshoots
    points = np.linspace(0.4, 1.3, 10)
    freqs = np.array([3.0746, 3.0798, 3.0901, 3.1077, 3.1315, 3.1564, 3.1763, 3.1872, 3.1911, 3.1912]) * 1e9
    curve = timestep.oscillator_curve(points, freqs)
    fine = np.linspace(0.4, 1.3, 901)
    assert np.all(np.diff(curve(fine)) > 0)
    assert np.all(curve.derivative(fine) > -1.0)
    assert float(curve(points[4])) == pytest.approx(freqs[4])


# check a start from unequal filter voltages
def test_filter_starts_from_node_voltages():
    params = loop.LoopParameters(icp=500e-6, kvco=170e6, r1=6.2e3, c1=56e-12, c2=1.5e-12, r3=1e3, c3=1.1e-12)
    loop_filter = timestep.LoopFilter(params)
    state = loop_filter.modes_from([0.80, 0.70, 0.76])
    print("vtune from unequal nodes", loop_filter.vtune(state))
    assert loop_filter.vtune(state) == pytest.approx(0.76, abs=1e-9)
    assert loop_filter.modes_from([0.7, 0.7, 0.7]) == pytest.approx(loop_filter.modes(0.7))

    # C2 and C3 share their charge with C1 within a few R1 C2
    later = loop_filter.advance(state, 0.0, 200e-9)
    assert loop_filter.vtune(later) == pytest.approx(0.70 + (0.1 * 1.5 + 0.06 * 1.1) / 58.6, abs=1e-4)
    with pytest.raises(ValueError):
        loop_filter.modes_from([0.7, 0.7])


# check the pump's sense branch holds its own charge
def test_filter_with_sense_branch():
    params = loop.LoopParameters(icp=500e-6, kvco=170e6, r1=6.2e3, c1=56e-12, c2=1.5e-12, r3=1e3, c3=1.1e-12,
                                 rs=200e3, cs=2e-12)
    loop_filter = timestep.LoopFilter(params)
    state = loop_filter.modes_from([0.80, 0.70, 0.76, 0.90])
    assert loop_filter.vtune(state) == pytest.approx(0.76, abs=1e-9)
    later = loop_filter.advance(state, 0.0, 20e-6)
    mean = (0.80 * 1.5 + 0.70 * 56 + 0.76 * 1.1 + 0.90 * 2) / 60.6
    print("settled vtune with the sense branch", loop_filter.vtune(later), "against", mean)
    assert loop_filter.vtune(later) == pytest.approx(mean, abs=1e-6)
    with pytest.raises(ValueError):
        loop_filter.modes_from([0.7, 0.7, 0.7])
    with pytest.raises(ValueError):
        loop.LoopParameters(icp=1e-3, kvco=1e8, r1=6e3, c1=5e-11, cs=2e-12)


# static offset and servo lag

def test_offset_moves_the_settled_error():
    for offset in (12e-12, -8e-12):
        run = timestep.simulate(PLAN, VTUNE, 0.3e-9, duration=2e-6, offset=offset)
        plain = timestep.simulate(PLAN, VTUNE, 0.3e-9 - offset, duration=2e-6)
        print(f"offset {offset * 1e12:+.0f} ps: settled at {run.errors[-1] * 1e12:+.3f} ps")
        assert run.errors[-1] == pytest.approx(offset, abs=0.2e-12)
        np.testing.assert_allclose(run.errors, plain.errors + offset, rtol=0, atol=1e-15)


def test_unequal_pump_gains_change_the_trajectory():
    # a lagging start runs on UP pulses until it overshoots, so a weak UP slows the first cycles
    # and a weak DN only the overshoot
    plain = timestep.simulate(PLAN, VTUNE, 0.3e-9, duration=0.6e-6)
    weak_up = timestep.simulate(PLAN, VTUNE, 0.3e-9, duration=0.6e-6, up_current=0.5 * PLAN.icp)
    weak_down = timestep.simulate(PLAN, VTUNE, 0.3e-9, duration=0.6e-6, down_current=0.5 * PLAN.icp)
    print(f"second error {plain.errors[1] * 1e12:.1f} ps, {weak_up.errors[1] * 1e12:.1f} with weak UP, "
          f"{weak_down.errors[1] * 1e12:.1f} with weak DN")
    drop = (weak_up.errors[0] - weak_up.errors[1]) / (plain.errors[0] - plain.errors[1])
    assert 0.4 < drop < 0.6
    assert weak_down.errors[1] == pytest.approx(plain.errors[1], abs=1e-15)
    overshoot = np.argmin(plain.errors)
    assert plain.errors[overshoot] < 0
    assert weak_down.errors[overshoot] < plain.errors[overshoot] - 1e-12


def test_servo_lag_adds_down_current():
    params = dataclasses.replace(PLAN, rs=200e3, cs=2e-12)
    loop_filter = timestep.LoopFilter(params)
    assert loop_filter.sense_lag(loop_filter.modes_from([0.86, 0.85, 0.85, 0.84])) == pytest.approx(0.01, abs=1e-9)

    # UP pulses lift C1 above the sense node, and the added DN current in every reset slows
    # the pull-in
    plain = timestep.simulate(params, VTUNE, 0.3e-9, duration=0.6e-6)
    moves = []
    for gain in (38e-6 / 20e-3, 76e-6 / 20e-3):
        lagging = timestep.simulate(params, VTUNE, 0.3e-9, duration=0.6e-6, servo_gain=gain, servo_overlap=270e-12)
        difference = lagging.errors[:10] - plain.errors[:10]
        print(f"servo gain {gain * 1e3:.1f} mA/V: errors move by", np.round(difference * 1e12, 2), "ps")
        assert np.all(difference[2:] > 0)
        moves.append(np.max(difference))
    assert moves[0] > 0.2e-12
    assert 1.6 < moves[1] / moves[0] < 2.4
    with pytest.raises(ValueError):
        timestep.simulate(PLAN, VTUNE, 0.3e-9, duration=0.2e-6, servo_gain=1e-3)
    with pytest.raises(ValueError):
        timestep.simulate(params, VTUNE, 0.3e-9, duration=0.2e-6, servo_gain=1e-3, servo_overlap=-1e-12)
