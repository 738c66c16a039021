# Linear loop model tests

import dataclasses
import math

import numpy as np
import pytest

from model import loop

PLAN = loop.LoopParameters(icp=740e-6, kvco=120e6, r1=6.2e3, c1=56e-12, c2=1.0e-12,
                           r3=1e3, c3=0.2e-12, cvt=0.8e-12, n=32, fref=100e6)


def second_order(**changes):
    """Loop with R1 and C1 alone and no sampling delay."""
    base = dict(icp=740e-6, kvco=120e6, r1=6.2e3, c1=56e-12, sampling_delay=False)
    base.update(changes)
    return loop.LoopParameters(**base)


def textbook_bandwidth(params):
    """Icp R1 Kvco / (2 pi N) in Hz."""
    return params.icp * params.r1 * abs(params.kvco) / (2 * math.pi * params.n)


# filter

def test_impedance_of_series_r1_c1():
    params = second_order()
    s = loop.laplace(np.logspace(3, 9, 13))
    np.testing.assert_allclose(loop.impedance(params, s), params.r1 + 1 / (s * params.c1), rtol=1e-12)
    np.testing.assert_allclose(loop.vtune_transfer(params, s), 1.0)


def test_impedance_limits_of_full_filter():
    total = PLAN.c1 + PLAN.c2 + PLAN.c3_total
    low = loop.laplace(1e2)
    assert loop.impedance(PLAN, low) == pytest.approx(1 / (low * total), rel=1e-3)
    high = loop.laplace(100e9)
    assert loop.impedance(PLAN, high) == pytest.approx(
        1 / (high * PLAN.c2 + 1 / PLAN.r1 + 1 / PLAN.r3), rel=1e-2)
    corner = 1 / (2 * math.pi * PLAN.r3 * PLAN.c3_total)
    assert abs(loop.vtune_transfer(PLAN, loop.laplace(corner))) == pytest.approx(1 / math.sqrt(2))


# closed form of the second-order loop

@pytest.mark.parametrize("changes", [
    {},
    {"icp": 150e-6, "r1": 4.6e3},
    {"c1": 5e-12},
    {"c1": 1e-12, "icp": 300e-6},
    {"kvco": -90e6, "n": 16},
])
def test_second_order_matches_closed_form(changes):
    params = second_order(**changes)
    fc, pm = loop.crossover(params), loop.phase_margin(params)
    fc_closed, pm_closed = loop.second_order_closed_form(params)
    print(f"{changes}: fc {fc / 1e6:.4f} MHz against {fc_closed / 1e6:.4f}, "
          f"PM {pm:.3f} deg against {pm_closed:.3f}")
    assert fc == pytest.approx(fc_closed, rel=0.01)
    assert pm == pytest.approx(pm_closed, rel=0.01)


def test_second_order_step_response_is_damped_cosine():
    # E(s)/e0 = s / (s^2 + 2 zeta wn s + wn^2) for the R1 C1 loop
    params = second_order(icp=100e-6)
    k = params.loop_constant
    wn = math.sqrt(k / params.c1)
    zeta = k * params.r1 / (2 * wn)
    assert zeta < 1
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = np.linspace(0.0, 3e-6, 61)
    expected = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    print(f"zeta {zeta:.3f}, fn {wn / 2 / math.pi / 1e6:.3f} MHz")
    np.testing.assert_allclose(loop.phase_error_step(params, t), expected, atol=1e-9)


def test_closed_form_refuses_third_order():
    with pytest.raises(ValueError):
        loop.second_order_closed_form(PLAN)


# loop gain

def test_crossover_follows_icp_r1_kvco_over_2pi_n():
    # a zero far below the crossover leaves fc = Icp R1 Kvco / (2 pi N)
    params = second_order(c1=10e-9)
    ratio = loop.crossover(params) / textbook_bandwidth(params)
    print(f"fc over Icp R1 Kvco/(2 pi N): {ratio:.5f}")
    assert ratio == pytest.approx(1.0, abs=0.01)

    doubled = loop.crossover(dataclasses.replace(params, icp=2 * params.icp))
    halved = loop.crossover(dataclasses.replace(params, n=2 * params.n))
    assert doubled / loop.crossover(params) == pytest.approx(2.0, rel=0.01)
    assert halved / loop.crossover(params) == pytest.approx(0.5, rel=0.01)


def test_sampling_delay_costs_half_a_period():
    undelayed = dataclasses.replace(PLAN, sampling_delay=False)
    fc = loop.crossover(PLAN)
    assert loop.crossover(undelayed) == pytest.approx(fc, rel=1e-9)
    cost = loop.phase_margin(undelayed) - loop.phase_margin(PLAN)
    print(f"sampling delay costs {cost:.3f} deg at {fc / 1e6:.3f} MHz")
    assert cost == pytest.approx(360 * fc * PLAN.tref / 2, rel=1e-6)


def summed_phase(params, frequency):
    """Phase of G in rad from its factors: two integrators, the R1 C1 zero, two filter poles and half a period's delay."""
    c1, c2, c3 = params.c1, params.c2, params.c3_total
    r1, r3 = params.r1, params.r3

    # poles of 1 / (C1 (1 + s R3 C3) + C2 (1 + s R1 C1) (1 + s R3 C3) + C3 (1 + s R1 C1))
    quadratic = [c2 * r1 * c1 * r3 * c3, c1 * r3 * c3 + c2 * (r1 * c1 + r3 * c3) + c3 * r1 * c1, c1 + c2 + c3]
    poles = -np.roots(quadratic).real
    assert np.all(poles > 0)

    w = 2 * math.pi * frequency
    phase = -math.pi + math.atan(w * r1 * c1) - sum(math.atan(w / pole) for pole in poles)
    return phase - w * params.tref / 2


@pytest.mark.parametrize("frequency", [2e6, 12.5e6])
def test_open_loop_phase_is_the_sum_of_its_factors(frequency):
    expected = summed_phase(PLAN, frequency)
    gain = loop.open_loop_gain(PLAN, loop.laplace(frequency))
    difference = float(np.angle(gain * np.exp(-1j * expected)))
    print(f"{frequency / 1e6:.1f} MHz: angle of G {math.degrees(np.angle(gain)):.3f} deg, "
          f"factors {math.degrees(expected):.3f} deg")
    assert math.degrees(difference) == pytest.approx(0.0, abs=1e-6)
    assert float(loop.open_loop_phase_deg(PLAN, frequency)) == pytest.approx(math.degrees(expected), abs=1e-6)


def test_vtune_load_lowers_phase_margin():
    margins = [loop.phase_margin(dataclasses.replace(PLAN, cvt=cvt)) for cvt in (0.0, 0.8e-12, 2.0e-12)]
    print("PM with Cvt 0, 0.8 and 2 pF: " + ", ".join(f"{pm:.2f}" for pm in margins))
    assert margins[0] > margins[1] > margins[2]
    assert margins[0] - margins[2] > 1.0


def test_plan_filter():
    fc, pm = loop.crossover(PLAN), loop.phase_margin(PLAN)
    print(f"plan filter: fc {fc / 1e6:.3f} MHz, PM {pm:.2f} deg")

    # estimate: C2 and C3 shunt R1 near fc, R3 with C2 and C3 in series gives the last pole
    shunt = PLAN.c2 + PLAN.c3_total
    zero = 1 / (2 * math.pi * PLAN.r1 * PLAN.c1)
    pole = (PLAN.c1 + shunt) / (2 * math.pi * PLAN.r1 * PLAN.c1 * shunt)
    last = 1 / (2 * math.pi * PLAN.r3 * PLAN.c2 * PLAN.c3_total / (PLAN.c2 + PLAN.c3_total))
    estimate = textbook_bandwidth(PLAN)
    for _ in range(20):
        estimate = (textbook_bandwidth(PLAN) * PLAN.c1 / (PLAN.c1 + shunt)
                    * math.hypot(1, zero / estimate) / math.hypot(1, estimate / pole))
    margin = math.degrees(math.atan(estimate / zero) - math.atan(estimate / pole)
                          - math.atan(estimate / last) - math.pi * estimate * PLAN.tref)
    print(f"estimate: fc {estimate / 1e6:.3f} MHz, PM {margin:.2f} deg")

    # the estimate drops the interaction of the poles, worth well under 2% and 1.5 deg here
    assert fc == pytest.approx(estimate, rel=0.02)
    assert pm == pytest.approx(margin, abs=1.5)
    assert 1.8e6 < fc < 3.5e6
    assert pm > 55


# closed loop

def test_closed_loop_limits():
    s = loop.laplace(np.array([1e3, 1e9]))
    closed = loop.closed_loop(PLAN, s)
    error = loop.error_transfer(PLAN, s)
    np.testing.assert_allclose(closed + error, 1.0)
    assert abs(closed[0]) == pytest.approx(1.0, abs=1e-4)
    assert abs(closed[1]) < 1e-3


def test_phase_error_step_starts_at_one_and_settles():
    t = np.arange(200) * PLAN.tref
    response = loop.phase_error_step(PLAN, t)
    print(f"step response: least {response.min():.4f}, last {response[-1]:.2e}")
    assert response[0] == pytest.approx(1.0, abs=1e-9)
    assert abs(response[-1]) < 1e-3
    assert response.min() < 0


# parameters

@pytest.mark.parametrize("changes", [
    {"icp": 0.0}, {"r1": -1.0}, {"c2": -1e-12}, {"kvco": 0.0}, {"fref": float("nan")}, {"n": 0},
])
def test_parameters_reject_bad_values(changes):
    base = dataclasses.asdict(PLAN)
    base.update(changes)
    with pytest.raises(ValueError):
        loop.LoopParameters(**base)


def test_phase_error_step_rejects_bad_times():
    with pytest.raises(ValueError):
        loop.phase_error_step(PLAN, [])
    with pytest.raises(ValueError):
        loop.phase_error_step(PLAN, [-1e-9, 0.0])


# closed-loop bandwidth and peaking

def textbook_closed_loop(params):
    """-3 dB frequency in Hz and peaking in dB of (2 zeta wn s + wn^2)/(s^2 + 2 zeta wn s + wn^2)."""
    k = params.loop_constant
    wn = math.sqrt(k / params.c1)
    zeta = k * params.r1 / (2 * wn)
    a = 1 + 2 * zeta ** 2
    w3db = wn * math.sqrt(a + math.sqrt(a * a + 1))

    # |H|^2 = (1 + 4 zeta^2 x) / ((1 - x)^2 + 4 zeta^2 x) with x = (w/wn)^2 peaks here
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return w3db / (2 * math.pi), 10 * math.log10(peak), zeta


@pytest.mark.parametrize("changes", [{}, {"icp": 300e-6}, {"c1": 20e-12, "r1": 3e3}])
def test_closed_loop_bandwidth_and_peaking_match_closed_form(changes):
    params = second_order(**changes)
    bandwidth, peaking, zeta = textbook_closed_loop(params)
    measured = loop.closed_loop_bandwidth(params)
    peak = loop.peaking_db(params)
    print(f"zeta {zeta:.3f}: -3 dB at {measured / 1e6:.4f} MHz against {bandwidth / 1e6:.4f}, "
          f"peaking {peak:.4f} dB against {peaking:.4f}")
    assert measured == pytest.approx(bandwidth, rel=1e-6)
    assert peak == pytest.approx(peaking, abs=1e-4)


def test_closed_loop_bandwidth_lies_above_crossover():
    # a type-II loop with 60 degrees or so closes its -3 dB point at about 1.2 to 1.6 times the crossover
    ratio = loop.closed_loop_bandwidth(PLAN) / loop.crossover(PLAN)
    print(f"-3 dB over crossover {ratio:.3f}, peaking {loop.peaking_db(PLAN):.3f} dB")
    assert 1.1 < ratio < 2.0


def test_peaking_grows_as_margin_falls():
    # moving the zero up lowers the margin, and the peaking must rise with it
    low_margin = dataclasses.replace(PLAN, c1=14e-12)
    print(f"margin {loop.phase_margin(PLAN):.1f} deg: {loop.peaking_db(PLAN):.3f} dB, "
          f"margin {loop.phase_margin(low_margin):.1f} deg: {loop.peaking_db(low_margin):.3f} dB")
    assert loop.phase_margin(low_margin) < loop.phase_margin(PLAN)
    assert loop.peaking_db(low_margin) > loop.peaking_db(PLAN) + 0.5
