# Noise model and noise measurements

import math

import numpy as np
import pytest

from benches import noise as bench
from model import loop, noise

PARAMS = loop.LoopParameters(icp=740e-6, kvco=120e6, r1=6.2e3, c1=56e-12, c2=1.0e-12, r3=1.0e3, c3=0.2e-12,
                             cvt=0.8e-12)
CARRIER = 3.2e9


def say(text):
    print(text, flush=True)


# integral of a known density
def test_white_phase_noise_gives_its_integral():
    say("white phase noise over the jitter band")
    grid = noise.offset_grid()
    level = 1e-13
    expected = math.sqrt(level * (50e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(grid, np.full(grid.size, level), CARRIER) == pytest.approx(expected, rel=1e-4)


def test_falling_phase_noise_integral():
    say("1/f^2 phase noise over the jitter band")
    grid = noise.offset_grid()
    a = 1e-2
    expected = math.sqrt(a * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(grid, a / grid ** 2, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_grid_short_of_band_fails():
    grid = np.logspace(5, 9, 50)
    with pytest.raises(ValueError):
        noise.rms_jitter(grid, np.ones(grid.size), CARRIER)


def test_doubled_source_raises_jitter_by_root_two():
    say("doubling one source's density")
    grid = noise.offset_grid()
    psd = 1e-10 / grid ** 2 + 1e-16
    one = noise.output_budget(PARAMS, grid, [noise.Source("osc", "oscillator", psd)], CARRIER)
    two = noise.output_budget(PARAMS, grid, [noise.Source("osc", "oscillator", 2 * psd)], CARRIER)
    assert two.jitter(source="osc") / one.jitter(source="osc") == pytest.approx(math.sqrt(2), rel=1e-6)


def test_budget_adds_sources_as_powers():
    grid = noise.offset_grid()
    sources = [noise.Source("a", "output", np.full(grid.size, 1e-16), "x"),
               noise.Source("b", "output", np.full(grid.size, 3e-16), "x")]
    budget = noise.output_budget(PARAMS, grid, sources, CARRIER)
    a, b = budget.jitter(source="a"), budget.jitter(source="b")
    assert budget.jitter() == pytest.approx(math.hypot(a, b), rel=1e-6)
    assert budget.jitter(block="x") == pytest.approx(budget.jitter(), rel=1e-9)
    assert b / a == pytest.approx(math.sqrt(3), rel=1e-6)


def test_block_sharing_a_source_name_takes_all_its_sources():
    grid = noise.offset_grid()
    sources = [noise.Source("pump", "output", np.full(grid.size, 1e-16), "pump"),
               noise.Source("detector", "output", np.full(grid.size, 1e-16), "pump")]
    budget = noise.output_budget(PARAMS, grid, sources, CARRIER)
    assert budget.jitter(block="pump") == pytest.approx(math.sqrt(2) * budget.jitter(source="pump"), rel=1e-6)
    with pytest.raises(ValueError):
        budget.jitter(source="pump", block="pump")


# transfers through the loop
def test_error_transfer_suppresses_inband_oscillator_noise_at_40_db_per_decade():
    say("oscillator noise through 1 - H")
    low = noise.transfer(PARAMS, np.array([1e3, 1e4]), "oscillator")
    assert low[0] < 1e-6
    assert low[1] / low[0] == pytest.approx(1e4, rel=0.05)
    high = noise.transfer(PARAMS, np.array([2e8]), "oscillator")
    assert high[0] == pytest.approx(1.0, rel=0.05)


def test_reference_noise_is_multiplied_by_n_squared_in_band():
    gain = noise.transfer(PARAMS, np.array([1e3, 1e9]), "reference")
    assert gain[0] == pytest.approx(32 ** 2, rel=1e-3)
    assert gain[1] < 1e-2 * 32 ** 2


def test_pump_noise_is_referred_by_the_pump_current():
    gain = noise.transfer(PARAMS, np.array([1e3]), "pump")
    assert gain[0] == pytest.approx((2 * math.pi * 32 / PARAMS.icp) ** 2, rel=1e-3)


def test_r1_noise_reaches_vtune_through_c1_share():
    s = loop.laplace(np.array([1e2, 1e9]))
    h = loop.resistor_to_vtune(PARAMS, s, "r1")
    share = PARAMS.c1 / (PARAMS.c1 + PARAMS.c2 + PARAMS.c3_total)
    assert abs(h[0]) == pytest.approx(share, rel=1e-3)
    assert abs(h[1]) < 0.05


def test_r3_noise_is_shorted_at_low_frequency_by_the_filter():
    s = loop.laplace(np.array([1e2]))
    h = loop.resistor_to_vtune(PARAMS, s, "r3")
    share = (PARAMS.c1 + PARAMS.c2) / (PARAMS.c1 + PARAMS.c2 + PARAMS.c3_total)
    assert abs(h[0]) == pytest.approx(share, rel=1e-3)
    with pytest.raises(ValueError):
        loop.resistor_to_vtune(PARAMS, s, "c1")


# source densities
def test_switched_pump_keeps_duty_of_white_and_duty_squared_of_slow_noise():
    grid = np.array([1e3, 1e9])
    on = np.array([1e-20, 1e-22])
    seen = noise.switched_current_psd(grid, on, 0.02, white=1e-22)
    assert seen[1] == pytest.approx(0.02 * 1e-22, rel=1e-9)
    assert seen[0] == pytest.approx(0.02 ** 2 * 1e-20 + (0.02 - 0.02 ** 2) * 1e-22, rel=1e-9)
    with pytest.raises(ValueError):
        noise.switched_current_psd(grid, on, 0.0)


def test_edge_jitter_in_band_returns_as_its_own_time_share():
    rate, sigma = 100e6, 1e-12
    grid = noise.offset_grid()
    psd = np.full(grid.size, noise.edge_phase_psd(sigma, rate))
    # over 0 to rate/2 the phase integrates back to the edge jitter
    assert math.sqrt(psd[0] * rate / 2) / (2 * math.pi * rate) == pytest.approx(sigma, rel=1e-9)


def test_isf_with_white_source_gives_one_over_f_squared():
    grid = np.array([1e5, 1e6])
    sensitivity = np.array([1e11, -1e11, 1e11, -1e11])
    psd = noise.isf_phase_psd(grid, sensitivity, np.full(4, 1e-22))
    assert psd[0] == pytest.approx(1e22 * 1e-22 / (2 * math.pi * 1e5) ** 2, rel=1e-9)
    assert psd[0] / psd[1] == pytest.approx(100, rel=1e-9)


def test_isf_mean_upconverts_flicker_to_one_over_f_cubed():
    grid = np.array([1e5, 1e6])
    sensitivity = np.array([2e11, 0.0, 2e11, 0.0])
    slow = np.tile(1e-17 / grid, (4, 1))
    psd = noise.isf_phase_psd(grid, sensitivity, np.zeros(4), slow)
    assert psd[0] == pytest.approx((1e11 * math.sqrt(1e-22)) ** 2 / (2 * math.pi * 1e5) ** 2, rel=1e-9)
    assert psd[0] / psd[1] == pytest.approx(1000, rel=1e-9)

    # a sensitivity with no mean leaves flicker out
    balanced = noise.isf_phase_psd(grid, np.array([2e11, -2e11, 2e11, -2e11]), np.zeros(4), slow)
    assert np.all(balanced < 1e-12 * psd)


# reading .noise output
def test_noise_file_is_read(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"{f:e} {1e-12:e} {f:e} {2e-9:e}\n" for f in (1e3, 1e4, 1e5)))
    frequency, current, voltage = bench.read_noise(path)
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert current[0] == pytest.approx(1e-24)
    assert voltage[0] == pytest.approx(4e-18)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_noise(tmp_path / "absent.txt")


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 1e-12 1e3 2e-9\n1e4 nan 1e4 oops\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(path)
    path.write_text("1e3 1e-12 1e3\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(path)
    path.write_text("1e3 0 1e3 1e-9\n1e4 0 1e4 1e-9\n1e5 0 1e5 1e-9\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(path)


def test_print_values_need_every_name(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("current0 = 1.5e-04\ncurrent1 = 2.0e-04\n")
    assert bench.read_values(path, ["current0", "current1"]) == {"current0": 1.5e-4, "current1": 2.0e-4}
    with pytest.raises(bench.BenchError):
        bench.read_values(path, ["current0", "current2"])


# impulse sensitivity from kicks
def synthetic_edges(kicks, period=312.5e-12, cycles=400, ringing=0.3):
    """Rising edges of an ideal oscillator shifted by each kick (centre time, phase shift in rad).

    Each shift settles over two cycles with an overshoot, as an amplitude disturbance would.
    """
    base = 0.4e-9 + period * np.arange(cycles)
    edges = base.copy()
    for centre, shift in kicks:
        later = base > centre
        after = (base[later] - centre) / period
        edges[later] -= shift / (2 * np.pi) * period * (1 + ringing * np.exp(-after) * np.cos(2 * after))
    return edges, base[0]


def test_isf_extraction_recovers_a_known_isf():
    say("ISF of a synthetic oscillator")
    period = 312.5e-12
    charge = 20e-15

    def tank(x):
        return 1e11 * (np.sin(x) + 0.2 * np.sin(3 * x + 0.4))

    def tap(x):
        return 6e10 * (0.3 + np.cos(x) - 0.25 * np.sin(2 * x))

    known = {"tank_x": tank, "tap": tap}
    plan = bench.kick_plan(period, sites=("tank_x", "tap"), start=2e-9)
    first_edge = 0.4e-9
    kicks = []
    for site, time in plan:
        centre = time + bench.KICK_WIDTH / 2
        kicks.append((centre, known[site](2 * np.pi * ((centre - first_edge) / period % 1.0)) * charge))
    edges, _ = synthetic_edges(kicks, period)
    phases, shifts = bench.phase_steps(edges, [time for _, time in plan], period)
    assert phases.size == len(plan)

    curves = bench.isf_curves(phases, shifts, [site for site, _ in plan], charge)
    grid = np.linspace(0, 2 * np.pi, 13)
    assert np.allclose(curves["tank_x"](grid), tank(grid), atol=0.02 * 1e11)
    assert np.allclose(curves["tap"](grid), tap(grid), atol=0.02 * 6e10)

    # an edge that comes earlier is a positive shift
    assert np.allclose(shifts, [shift for _, shift in kicks], atol=0.01 * 1e11 * charge)


def test_isf_extraction_fails_without_settled_edges():
    period = 312.5e-12
    edges = 1e-9 + period * np.arange(20)
    with pytest.raises(ValueError):
        bench.phase_steps(edges, [1.5e-9, 1.9e-9], period)
    with pytest.raises(ValueError):
        bench.phase_steps(edges[:5], [1.5e-9], period)


# edge jitter of an integrating node
def test_stage_jitter_of_an_ideal_integrator():
    say("edge jitter of an ideal integrating node")
    frequency = np.logspace(7, 11.3, 44)
    capacitance, current, swing, density = 20e-15, 200e-6, 1.8, 4e-23
    output = density / (2 * np.pi * frequency * capacitance) ** 2
    sigma, found_c, transition = bench.stage_jitter(frequency, np.full(frequency.size, density), output,
                                                    current, swing)
    assert found_c == pytest.approx(capacitance, rel=1e-6)
    assert transition == pytest.approx(capacitance * swing / (2 * current), rel=1e-6)
    assert sigma == pytest.approx(math.sqrt(density * transition / (2 * current ** 2)), rel=1e-6)

    # twice the current halves the time and the jitter falls by 2^1.5
    faster, _, _ = bench.stage_jitter(frequency, np.full(frequency.size, density), output, 2 * current, swing)
    assert sigma / faster == pytest.approx(2 ** 1.5, rel=1e-6)
    with pytest.raises(ValueError):
        bench.stage_jitter(frequency, np.full(frequency.size, density), output, 0.0, swing)


# netlist handling
def test_opened_cell_exposes_internal_nets():
    cells = bench.subcircuits(".subckt inv2 a y vdd vss\nx1 m a vdd vdd pfet w=1\nx2 m a vss vss nfet w=1\n"
                              "x3 y m vdd vdd pfet w=2\nx4 y m vss vss nfet w=2\ncw m vss 1f\n.ends\n")
    text, ports = bench.opened(cells["inv2"])
    assert ports == ["a", "y", "vdd", "vss", "m"]
    assert text.splitlines()[0] == ".subckt inv2_open a y vdd vss m"
    line = bench.device_line(cells["inv2"], "x3", {"y": "out", "m": "mid", "vdd": "vdda", "#suffix": "k"})
    assert line == "x3_k out mid vdda vdda pfet w=2"
    with pytest.raises(bench.BenchError):
        bench.device_line(cells["inv2"], "x3", {"y": "out", "#suffix": "k"})


def test_kick_pulses_carry_their_charge_into_the_first_node():
    plan = bench.kick_plan(312.5e-12, per_site=1)
    lines = bench.kick_lines(plan, charge=20e-15, width=10e-12)
    words = lines[0].split()
    assert words[1:3] == ["x1.a_n", "x1.a_p"]
    points = [float(value) for value in " ".join(words[3:]).strip("pwl()").split()]
    times, currents = points[0::2], points[1::2]
    assert np.trapezoid(currents, times) == pytest.approx(20e-15, rel=1e-6)
    assert [site for site, _ in plan] == list(bench.KICK_SITES)


def test_swapped_filter_fit_is_put_back_with_r1_on_the_large_capacitor():
    fitted = loop.LoopParameters(icp=400e-6, kvco=200e6, r1=35e3, c1=2e-12, c2=1.5e-12, r3=1e3, c3=0.2e-12,
                                 rs=6.2e3, cs=56e-12)
    fixed = bench.zero_branch_first(fitted)
    assert (fixed.r1, fixed.c1, fixed.rs, fixed.cs) == (6.2e3, 56e-12, 35e3, 2e-12)
    s = loop.laplace(np.array([1e5, 1e7]))
    assert np.allclose(loop.impedance(fixed, s), loop.impedance(fitted, s), rtol=1e-12)
    assert bench.zero_branch_first(fixed) is fixed


def fake_ngspice(log_text, code=0):
    """Stand-in for ngspice that writes log_text to the run's log."""
    def fake(command, cwd, env, stdout, stderr):
        stdout.write(log_text)

        class Done:
            returncode = code
        return Done()
    return fake


def test_runner_fails_on_an_aborted_analysis(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(
        "Warning: Noise input source vtune has no AC value\nnoise simulation(s) aborted\n"))
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "deck", "* deck\n.end\n")


def test_runner_fails_on_exit_code_and_passes_a_clean_log(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice("Note: Dynamic gmin stepping completed\n", 1))
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "deck", "* deck\n.end\n")
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice("Note: Dynamic gmin stepping completed\n"))
    assert bench.run(tmp_path, "deck", "* deck\n.end\n") == tmp_path / "deck"
