# Noise model and noise measurements

import math

import numpy as np
import pytest

from benches import noise as bench, osc
from model import loop, noise
from model.measure import read_wrdata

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
    assert noise.rms_jitter(grid, np.full(grid.size, level), CARRIER) / expected == pytest.approx(1, abs=1e-4)


def test_falling_phase_noise_integral():
    say("1/f^2 phase noise over the jitter band")
    grid = noise.offset_grid()
    a = 1e-2
    expected = math.sqrt(a * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(grid, a / grid ** 2, CARRIER) / expected == pytest.approx(1, abs=1e-3)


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
    assert budget.jitter() / math.hypot(a, b) == pytest.approx(1, abs=1e-6)
    assert budget.jitter(block="x") / budget.jitter() == pytest.approx(1, abs=1e-9)
    assert b / a == pytest.approx(math.sqrt(3), rel=1e-6)


def test_block_sharing_a_source_name_takes_all_its_sources():
    grid = noise.offset_grid()
    sources = [noise.Source("pump", "output", np.full(grid.size, 1e-16), "pump"),
               noise.Source("detector", "output", np.full(grid.size, 1e-16), "pump")]
    budget = noise.output_budget(PARAMS, grid, sources, CARRIER)
    assert budget.jitter(block="pump") / budget.jitter(source="pump") == pytest.approx(math.sqrt(2), abs=1e-6)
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
    assert seen[1] / (0.02 * 1e-22) == pytest.approx(1, abs=1e-9)
    assert seen[0] / (0.02 ** 2 * 1e-20 + (0.02 - 0.02 ** 2) * 1e-22) == pytest.approx(1, abs=1e-9)
    with pytest.raises(ValueError):
        noise.switched_current_psd(grid, on, 0.0)


def test_edge_jitter_in_band_returns_as_its_own_time_share():
    rate, sigma = 100e6, 1e-12
    grid = noise.offset_grid()
    psd = np.full(grid.size, noise.edge_phase_psd(sigma, rate))
    # over 0 to rate/2 the phase integrates back to the edge jitter
    assert math.sqrt(psd[0] * rate / 2) / (2 * math.pi * rate) / sigma == pytest.approx(1, abs=1e-9)


def test_isf_with_white_source_gives_one_over_f_squared():
    grid = np.array([1e5, 1e6])
    sensitivity = np.array([1e11, -1e11, 1e11, -1e11])
    psd = noise.isf_phase_psd(grid, sensitivity, np.full(4, 1e-22))
    assert psd[0] * (2 * math.pi * 1e5) ** 2 == pytest.approx(1e22 * 1e-22, abs=1e-9)
    assert psd[0] / psd[1] == pytest.approx(100, rel=1e-9)


def test_isf_mean_upconverts_flicker_to_one_over_f_cubed():
    grid = np.array([1e5, 1e6])
    sensitivity = np.array([2e11, 0.0, 2e11, 0.0])
    slow = np.tile(1e-17 / grid, (4, 1))
    psd = noise.isf_phase_psd(grid, sensitivity, np.zeros(4), slow)
    assert psd[0] * (2 * math.pi * 1e5) ** 2 == pytest.approx((1e11 * math.sqrt(1e-22)) ** 2, abs=1e-9)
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
    assert current[0] == pytest.approx(1e-24, abs=1e-30)
    assert voltage[0] == pytest.approx(4e-18, abs=1e-24)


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
PERIOD = 312.5e-12
CHARGE = 20e-15

# sensitivities about those of the cores at ss (rad/C)
TANK = 6e11
TAP = 2.5e11


def tank_isf(x):
    return TANK * (np.sin(x) + 0.2 * np.sin(3 * x + 0.4))


def tap_isf(x):
    return TAP * (0.3 + np.cos(x) - 0.25 * np.sin(2 * x))


def synthetic_edges(plan, isf, period=PERIOD, cycles=480, drift=None, ringing=0.3, start=0.4e-9, common=None):
    """Rising edges of an oscillator whose period drifts, each slot of the plan shifting the later edges.

    drift gives the period's fractional change at each cycle count, and a kick's shift settles
    over two cycles with an overshoot, as an amplitude disturbance would. Each kick's phase is
    taken against the edge before it, as the extraction takes it. common maps a site (None for
    the empty slots) to a shift in rad that its slots add whatever their sign.
    """
    common = common or {}
    count = np.arange(cycles - 1)
    change = np.zeros(count.size) if drift is None else drift(count)
    edges = start + np.concatenate([[0.0], np.cumsum(period * (1 + change))])
    for site, time, sign in plan:
        if site not in isf and site not in common:
            continue
        centre = time + bench.KICK_WIDTH / 2
        after = np.searchsorted(edges, centre)
        local = edges[after] - edges[after - 1]
        phase = 2 * np.pi * (centre - edges[after - 1]) / local
        shift = (isf[site](phase) * sign * CHARGE if site in isf else 0.0) + common.get(site, 0.0)
        later = (edges[after:] - centre) / local
        edges[after:] -= shift / (2 * np.pi) * local * (1 + ringing * np.exp(-later) * np.cos(2 * later))
    return edges


def settling_drift(count):
    # the period falls 0.4% with a time constant of 60 cycles and then creeps up 0.1% over the run
    return 0.004 * np.exp(-count / 60) + 2e-6 * count


def synthetic_plan(start=6e-9):
    return bench.kick_plan(PERIOD, sites=("tank_x", "tap"), start=start)


def test_isf_extraction_recovers_a_known_isf_through_a_drift():
    say("ISF of a synthetic oscillator whose period drifts and runs 0.2% off the nominal")
    plan = synthetic_plan()
    known = {"tank_x": tank_isf, "tap": tap_isf}
    edges = synthetic_edges(plan, known, drift=settling_drift)
    curves, phases, shifts, figures = bench.read_isf(edges, plan, PERIOD * 1.002, CHARGE)
    say(f"residual {figures['residual'] * 1e3:.4f} mrad, empty slots {figures['empty'] * 1e3:.4f} mrad")

    grid = np.linspace(0, 2 * np.pi, 13)
    assert np.allclose(curves["tank_x"](grid), tank_isf(grid), atol=0.02 * TANK)
    assert np.allclose(curves["tap"](grid), tap_isf(grid), atol=0.02 * TAP)
    assert figures["empty"] < 0.01 * figures["typical"]

    # an edge that comes earlier is a positive shift, whatever the kick's sign
    kicked = [(site, sign) for site, _, sign in plan if site is not None]
    expected = [known[site](phase) * sign * CHARGE for (site, sign), phase in
                zip(kicked, phases[[site is not None for site, _, _ in plan]])]
    assert np.allclose(shifts[[site is not None for site, _, _ in plan]], expected, atol=0.01 * TANK * CHARGE)
    assert any(value > 0 for value in expected) and any(value < 0 for value in expected)


# The oscillator runs 0.1% to 0.2% fast against the plan at ss and ff, because the lock vtune
# comes from a tuning curve taken with a ramp.
@pytest.mark.parametrize("offset", [0.003, 0.001])
def test_isf_extraction_holds_with_the_plan_off_the_oscillator_period(offset):
    say(f"four sites kicked on a plan whose period is {offset:+.1%} off the oscillator's")
    known = {"tank_a": tank_isf, "tap_a": tap_isf, "tank_b": lambda x: 0.8 * tank_isf(x + 0.3),
             "tap_b": lambda x: 1.2 * tap_isf(x - 0.2)}
    plan = bench.kick_plan(PERIOD * (1 + offset), sites=tuple(known), start=6e-9)
    pulse = dict.fromkeys([*known, None], 6e-4)
    edges = synthetic_edges(plan, known, cycles=460, drift=settling_drift, common=pulse)

    # add 1 fs rms of noise to the edges, about what the drift fit leaves in the ss run
    edges += np.random.default_rng(7).normal(0.0, 1e-15, edges.size)
    curves, phases, shifts, figures = bench.read_isf(edges, plan, PERIOD, CHARGE)
    grid = np.linspace(0, 2 * np.pi, 13)
    for site, isf in known.items():
        peak = np.max(np.abs(isf(np.linspace(0, 2 * np.pi, 200))))
        assert np.allclose(curves[site](grid), isf(grid), atol=0.03 * peak), site
        assert abs(figures["common"][site] - 6e-4) < 0.03 * peak * CHARGE


def test_drift_alone_reads_no_steps_and_fails():
    say("drift without kicks")
    plan = synthetic_plan()
    edges = synthetic_edges(plan, {}, drift=settling_drift)
    phases, shifts, residual = bench.phase_steps(edges, [time for _, time, _ in plan], PERIOD)
    assert np.max(np.abs(shifts)) < 1e-5
    with pytest.raises(ValueError, match="did not reach"):
        bench.read_isf(edges, plan, PERIOD, CHARGE)


def test_steep_drift_reads_no_steps():
    # One common period fitted across the windows on either side of a slot reads up to 20 mrad
    # here, ten times a kick's step.
    say("steep drift without kicks")
    plan = synthetic_plan(start=3e-9)
    edges = synthetic_edges(plan, {}, drift=lambda count: 0.01 * np.exp(-count / 40))
    phases, shifts, residual = bench.phase_steps(edges, [time for _, time, _ in plan], PERIOD)
    assert np.max(np.abs(shifts)) < 2e-4


@pytest.mark.parametrize("which, jump", [(0, 0.01), (-1, -0.01)])
def test_phase_jump_at_an_empty_slot_fails(which, jump):
    say(f"a phase jump of {jump:+.2f} cycle where no kick was")
    plan = synthetic_plan()
    edges = synthetic_edges(plan, {"tank_x": tank_isf, "tap": tap_isf}, drift=settling_drift)
    empty = [time for site, time, _ in plan if site is None][which]
    edges[edges > empty + 1e-12] -= jump * PERIOD
    with pytest.raises(ValueError, match="empty slot"):
        bench.read_isf(edges, plan, PERIOD, CHARGE)


def test_one_jump_among_five_empty_slots_is_judged_by_the_largest():
    # Four of the five empty slots read a fifth of the jump off their mean and the jumped one four fifths.
    say("a phase jump at the third of five empty slots")
    known = {"tank_a": tank_isf, "tap_a": tap_isf, "tank_b": lambda x: 0.8 * tank_isf(x + 0.3),
             "tap_b": lambda x: 1.2 * tap_isf(x - 0.2)}
    plan = bench.kick_plan(PERIOD, sites=tuple(known), start=6e-9)
    empty = [time for site, time, _ in plan if site is None]
    assert len(empty) == 5
    edges = synthetic_edges(plan, known, cycles=460, drift=settling_drift)

    # take a jump of 1 mrad, below the limit, then 3 mrad, above it
    small = edges.copy()
    small[small > empty[2] + 1e-12] -= 1e-3 / (2 * np.pi) * PERIOD
    *_, figures = bench.read_isf(small, plan, PERIOD, CHARGE)
    say(f"1 mrad jump: largest empty step {figures['empty'] * 1e3:.4f} mrad, kicks {figures['typical'] * 1e3:.3f} mrad rms")
    assert figures["empty"] == pytest.approx(0.8e-3, rel=0.03)

    large = edges.copy()
    large[large > empty[2] + 1e-12] -= 3e-3 / (2 * np.pi) * PERIOD
    assert 0.6e-3 < bench.MAX_EMPTY_SHARE * figures["typical"] < 2.4e-3
    with pytest.raises(ValueError, match="empty slot"):
        bench.read_isf(large, plan, PERIOD, CHARGE)


def test_drift_the_fit_cannot_follow_fails():
    say("a drift with a kink every few cycles")
    plan = synthetic_plan()
    edges = synthetic_edges(plan, {"tank_x": tank_isf, "tap": tap_isf},
                            drift=lambda count: 0.003 * np.sign(np.sin(2 * np.pi * count / 11)))
    with pytest.raises(ValueError, match="steady|empty slot"):
        bench.read_isf(edges, plan, PERIOD, CHARGE)


def test_steps_that_ignore_the_kick_sign_fail():
    say("a site whose steps keep their sign when the kick reverses")
    plan = synthetic_plan()
    known = {"tank_x": tank_isf, "tap": tap_isf}
    edges = synthetic_edges([(site, time, 1 if site == "tap" else sign) for site, time, sign in plan], known)
    with pytest.raises(ValueError, match="kicks at tap "):
        bench.read_isf(edges, plan, PERIOD, CHARGE)
    curves, *_ = bench.read_isf(synthetic_edges(plan, known), plan, PERIOD, CHARGE)
    assert set(curves) == {"tank_x", "tap"}


def test_step_of_every_pulse_stays_out_of_the_isf():
    # ngspice's cut time steps at each pulse's corners advance the phase whatever the charge
    say("a step of 0.6 mrad at every slot, empty ones included")
    plan = synthetic_plan()
    edges = synthetic_edges(plan, {"tank_x": tank_isf, "tap": tap_isf}, drift=settling_drift,
                            common={"tank_x": 6e-4, "tap": 6e-4, None: 6e-4})
    curves, phases, shifts, figures = bench.read_isf(edges, plan, PERIOD, CHARGE)
    grid = np.linspace(0, 2 * np.pi, 13)
    assert np.allclose(curves["tank_x"](grid), tank_isf(grid), atol=0.02 * TANK)
    assert np.allclose(curves["tap"](grid), tap_isf(grid), atol=0.02 * TAP)
    assert figures["pulse"] == pytest.approx(6e-4, rel=0.02)
    assert figures["common"]["tap"] == pytest.approx(6e-4, rel=0.05)


@pytest.mark.parametrize("site, step", [("tap", 1.5e-3), ("tap", -1.5e-3), ("tank_x", 2.5e-3)])
def test_step_shared_by_one_site_alone_fails(site, step):
    say(f"a step of {step * 1e3:+.1f} mrad at every {site} kick and at no empty slot")
    plan = synthetic_plan()
    edges = synthetic_edges(plan, {"tank_x": tank_isf, "tap": tap_isf}, common={site: step})
    with pytest.raises(ValueError, match=f"kicks at {site} of either sign disagree"):
        bench.read_isf(edges, plan, PERIOD, CHARGE)


def test_constant_sensitivity_fails():
    say("a site whose sensitivity is one constant")
    plan = synthetic_plan()
    edges = synthetic_edges(plan, {"tank_x": tank_isf, "tap": lambda x: TAP + 0 * x})
    with pytest.raises(ValueError, match="one constant"):
        bench.read_isf(edges, plan, PERIOD, CHARGE)


def test_isf_extraction_fails_on_garbled_edges():
    say("missing, extra and garbled edges")
    plan = synthetic_plan()
    edges = synthetic_edges(plan, {"tank_x": tank_isf, "tap": tap_isf})
    kicks = [time for _, time, _ in plan]
    middle = edges.size // 2
    for bad in (np.delete(edges, middle), np.insert(edges, middle, edges[middle] - 0.3 * PERIOD)):
        with pytest.raises(ValueError, match="edge intervals"):
            bench.phase_steps(bad, kicks, PERIOD)
    garbled = edges.copy()
    garbled[middle] = np.nan
    with pytest.raises(ValueError, match="rising"):
        bench.phase_steps(garbled, kicks, PERIOD)
    with pytest.raises(ValueError, match="rising"):
        bench.phase_steps(edges[::-1], kicks, PERIOD)
    with pytest.raises(ValueError, match="cover"):
        bench.phase_steps(edges[edges < kicks[-1] + 2 * PERIOD], kicks, PERIOD)
    with pytest.raises(ValueError, match="not near"):
        bench.phase_steps(edges, kicks, 2 * PERIOD)
    with pytest.raises(ValueError):
        bench.phase_steps(edges[:5], kicks[:1], PERIOD)


class FakeSetup:
    def __init__(self, header, netlist, folder):
        self.folder = folder

    def deck(self, title, band, vtune, stop, **options):
        return f"{title}\n.option method=trap\n.end\n"

    def wave(self, place, extra=()):
        return read_wrdata(place / "wave.txt", osc.wave_names(["vdd_tapa"], extra))


@pytest.mark.parametrize("record", [None, "1e-9 0.1 0.2\n", "1e-9 abc\n"])
def test_missing_or_garbled_kick_record_fails(tmp_path, monkeypatch, record):
    say(f"kick run whose record is {'missing' if record is None else 'garbled'}")

    def fake_run(folder, name, text):
        place = tmp_path / name
        place.mkdir(exist_ok=True)
        if record is not None:
            (place / "wave.txt").write_text(record)
        return place

    monkeypatch.setattr(osc, "Setup", FakeSetup)
    monkeypatch.setattr(osc, "run", fake_run)
    with pytest.raises(bench.BenchError, match="impulse sensitivity"):
        bench.oscillator_isf("header", "netlist", tmp_path, 8, 0.85, 3.2e9)


# edge jitter of an integrating node
def test_stage_jitter_of_an_ideal_integrator():
    say("edge jitter of an ideal integrating node")
    frequency = np.logspace(7, 11.3, 44)
    capacitance, current, swing, density = 20e-15, 200e-6, 1.8, 4e-23
    output = density / (2 * np.pi * frequency * capacitance) ** 2
    sigma, found_c, transition = bench.stage_jitter(frequency, np.full(frequency.size, density), output,
                                                    current, swing)
    assert found_c / capacitance == pytest.approx(1, abs=1e-6)
    assert transition / (capacitance * swing / (2 * current)) == pytest.approx(1, abs=1e-6)
    assert sigma / math.sqrt(density * transition / (2 * current ** 2)) == pytest.approx(1, abs=1e-6)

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


def kick_charge(line):
    points = [float(value) for value in " ".join(line.split()[3:]).strip("pwl()").split()]
    return np.trapezoid(points[1::2], points[0::2])


def test_kick_pulses_carry_their_charge_into_the_first_node():
    plan = bench.kick_plan(312.5e-12, per_site=1)
    lines = bench.kick_lines(plan, charge=20e-15, width=10e-12)
    assert lines[0].split()[1:3] == ["x1.a_n", "x1.a_p"]
    assert kick_charge(lines[0]) == pytest.approx(20e-15, rel=1e-6, abs=1e-21)
    assert [site for site, _, _ in plan] == list(bench.KICK_SITES)


def test_kicks_alternate_in_sign_with_an_empty_slot_every_eight():
    plan = bench.kick_plan(312.5e-12)
    assert len(plan) == 45
    assert [index for index, (site, _, _) in enumerate(plan) if site is None] == [8, 17, 26, 35, 44]
    signs = [sign for site, _, sign in plan if site == "tap_a"]
    assert signs == [1, -1] * 5
    lines = bench.kick_lines(plan, charge=20e-15, width=10e-12)
    assert len(lines) == 45
    charges = [kick_charge(line) for line in lines]
    assert charges[:9] == pytest.approx([20e-15, -20e-15] * 4 + [0], rel=1e-6, abs=1e-21)
    assert lines[8].split()[1:3] == ["x1.a_n", "x1.a_p"]
    assert [site for site, _, _ in plan[:10]] == ["tank_a"] * 8 + [None, "tank_a"]
    assert np.all(np.diff([time for _, time, _ in plan]) > 7 * 312.5e-12)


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
