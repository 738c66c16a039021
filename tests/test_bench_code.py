# Bench code behind the binding rows

import contextlib
import io
import re

import numpy as np
import pytest

from benches import divider, loop as loop_bench, osc, pump
from benches.report import BenchError
from model import loop as linear, measure, timestep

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


# divider power from a synthetic run
def powered_divider_waves():
    """Divider run drawing 5 mA with 2 mA of ripple at fin, and 20 mA while held in reset."""
    waves = divider_waves()
    time = waves["time"]
    drawn = 5e-3 + 2e-3 * np.sin(2 * np.pi * INPUT * time)
    waves["supply"] = -np.where(time < divider.RESET_RELEASE, 20e-3, drawn)
    return waves


def test_divider_power_of_a_known_current(monkeypatch):
    waves = powered_divider_waves()
    monkeypatch.setattr(divider, "simulate", lambda header, netlist, folder, frequency: waves)
    power = divider.divider_power_mw("header", "netlist", "folder", INPUT / 1e9)
    print(f"divider power {power:.4f} mW, expected 9 mW")
    assert power == pytest.approx(5e-3 * VDD * 1e3, abs=0.01)


def test_divider_power_fails_on_a_reversed_current_or_a_wrong_ratio(monkeypatch):
    waves = powered_divider_waves()
    waves["supply"] = -waves["supply"]
    monkeypatch.setattr(divider, "simulate", lambda header, netlist, folder, frequency: waves)
    with pytest.raises(ValueError):
        divider.divider_power_mw("header", "netlist", "folder", INPUT / 1e9)
    monkeypatch.setattr(divider, "simulate", lambda header, netlist, folder, frequency: divider_waves(2, 16))
    with pytest.raises(divider.BenchError):
        divider.divider_power_mw("header", "netlist", "folder", INPUT / 1e9)


# oscillator power from a synthetic static run
OSC_STOP = osc.SWITCH_STOP


def oscillator_currents():
    """Core current rising from 2 to 6 mA after the start, sampled densely early on, and 20 mA before it."""
    start = osc.REST_START
    time = np.concatenate([np.linspace(0.0, start - 10e-12, 50), np.linspace(start, start + 1e-9, 401),
                           np.linspace(start + 1.5e-9, OSC_STOP, 12)])
    core = np.where(time < start, 20e-3, 2e-3 + 4e-3 * (time - start) / (OSC_STOP - start))
    return {"time": time, "i_osc": -core, "i_vdd_tapa": np.full(time.size, -1e-3),
            "i_vdd_tapb": np.full(time.size, -1.5e-3)}


class PowerSetup:
    folder = "folder"
    pairs = ()
    taps = ["vdd_tapa", "vdd_tapb"]

    def __init__(self, data):
        self.data = data

    def deck(self, title, band, vtune_source, stop, **options):
        return f"* {title}\n.end\n"

    def wave(self, place, extra=(), through_filter=False):
        return self.data


def test_oscillator_static_run_power(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(osc, "run", lambda folder, name, text: "place")
    monkeypatch.setattr(osc, "settled", lambda t, data, mode, start: {})
    monkeypatch.setattr(osc, "read_stress", lambda place, pairs: {})
    monkeypatch.setattr(osc, "stress_peak", lambda values: (1.2, "a_p-a_n"))
    power = osc.static_run(PowerSetup(oscillator_currents()), 8, 0.85)["power_w"]
    print("static run power " + ", ".join(f"{name} {value * 1e3:.4f} mW" for name, value in power.items()))
    assert power["osc"] * 1e3 == pytest.approx(4e-3 * VDD * 1e3, abs=1e-3)
    assert power["vdd_tapa"] * 1e3 == pytest.approx(1e-3 * VDD * 1e3, abs=1e-3)
    assert power["vdd_tapb"] * 1e3 == pytest.approx(1.5e-3 * VDD * 1e3, abs=1e-3)


# loop figures from a synthetic loop run
LOOP_FREF = 100e6
LOOP_PERIOD = 1 / LOOP_FREF
LOOP_VTUNE = 0.85
LOOP_START = 100e-9
LOOP_CYCLES = 80
LOOP_ROW = {"fref": LOOP_FREF, "params": {"icp": 600e-6, "kvco": 150e6, "r1": 6.2e3, "c1": 56e-12, "c2": 1.0e-12,
                                          "r3": 1e3, "c3": 0.2e-12, "cvt": 0.3e-12, "rs": 200e3, "cs": 2e-12,
                                          "n": 32, "fref": LOOP_FREF}}
LOOP_CURVE = timestep.oscillator_curve(np.linspace(0.4, 1.3, 10),
                                       32 * LOOP_FREF + 150e6 * (np.linspace(0.4, 1.3, 10) - LOOP_VTUNE))
SUPPLY_A, SUPPLY_D = 6e-3, 2.5e-3
CLOCK_PERIOD = 1 / 3.2e9
CLOCK_DUTY = 0.45
EDGE = 50e-12


def pulses(rises, falls, high, edge=EDGE):
    """Breakpoints of a signal that ramps up about each rise and down about each fall."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    return np.array(points)


def model_errors(start, ratio=1.0, cycles=LOOP_CYCLES):
    """Phase errors of the model loop started at rest from the error start, one a reference cycle.

    ratio scales the model's Icp, and so its loop gain.
    """
    params = linear.LoopParameters(**dict(LOOP_ROW["params"], icp=ratio * LOOP_ROW["params"]["icp"]))
    run = timestep.simulate(params, LOOP_VTUNE, start, duration=cycles * LOOP_PERIOD, curve=LOOP_CURVE,
                            nodes=[LOOP_VTUNE] * 4)
    return np.asarray(run.errors)[:cycles]


REF_DELAY = 120e-12
C1_RAMP_START = LOOP_START + 40 * LOOP_PERIOD
EVEN_GAINS = (1.0, 1.0, 0.0)
DIV_DELAY = 100e-12
PULSE_WIDTH = 150e-12


def write_loop_run(folder, errors, cycles=LOOP_CYCLES, c1_slope=0.0):
    """A loop.txt as the loop run writes it, with the divided edges at errors from the reference edges.

    C1 holds the start's vtune until C1_RAMP_START, and then ramps at c1_slope in V/s.
    """
    held = 4
    references = LOOP_START + LOOP_PERIOD * np.arange(-held, cycles)
    divided = references + np.concatenate([np.full(held, errors[0]), errors[:cycles]])
    stop = references[-1] + 0.6 * LOOP_PERIOD
    clocks = np.arange(stop - 60e-9, stop - CLOCK_PERIOD, CLOCK_PERIOD)
    shapes = {"ref": pulses(references, references + LOOP_PERIOD / 2, 1.8),
              "div": pulses(divided, divided + LOOP_PERIOD / 4, 1.8),
              "clk_p": pulses(clocks, clocks + CLOCK_DUTY * CLOCK_PERIOD, 1.8, edge=20e-12),
              "xpll.xpfd.ref_clk": pulses(references + REF_DELAY, references + REF_DELAY + LOOP_PERIOD / 2, 1.8),
              "xpll.xpfd.div_clk": pulses(divided + DIV_DELAY, divided + DIV_DELAY + LOOP_PERIOD / 4, 1.8),
              "up": pulses(references + REF_DELAY, references + REF_DELAY + PULSE_WIDTH, 1.8, edge=20e-12),
              "dn": pulses(divided + DIV_DELAY, divided + DIV_DELAY + PULSE_WIDTH, 1.8, edge=20e-12)}
    time = np.unique(np.concatenate([[0.0, stop]] + [shape[:, 0] for shape in shapes.values()]))
    waves = {name: np.interp(time, shape[:, 0], shape[:, 1]) for name, shape in shapes.items()}
    waves["clk_n"] = 1.8 - waves["clk_p"]
    waves.update(vtune=np.full(time.size, LOOP_VTUNE), ia=np.full(time.size, SUPPLY_A),
                 id=np.full(time.size, SUPPLY_D), pump=np.full(time.size, LOOP_VTUNE),
                 zero=LOOP_VTUNE + c1_slope * np.maximum(time - C1_RAMP_START, 0.0), sense=np.full(time.size, LOOP_VTUNE))
    columns = []
    waves["xpll.xpfd.up_q"], waves["xpll.xpfd.dn_q"] = waves["up"], waves["dn"]
    for name in loop_bench.LOOP_VECTORS + loop_bench.PFD_VECTORS:
        columns += [time, waves[name]]
    np.savetxt(folder / "loop.txt", np.column_stack(columns), fmt="%.15e")


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_loop_figures_of_a_known_run(tmp_path, capsys):
    # step away from the model by 12 ps at cycle 3, and dip by 7 ps within the last 20 cycles
    errors = model_errors(loop_bench.PHASE_STEP)
    errors[3] += 12e-12
    errors[-5] -= 7e-12
    write_loop_run(tmp_path, errors)

    # The model's first error falls short of its start by the UP current before the divided edge,
    # so the comparison's own model run, started from the first measured error, is taken here too.
    reference = model_errors(errors[0])
    step = 100 * np.max(np.abs(errors - reference)) / loop_bench.PHASE_STEP
    lock = np.max(np.abs(errors[-loop_bench.SETTLED_CYCLES:]))
    print(f"expected lock error {lock * 1e12:.3f} ps, step error {step:.3f}%")
    assert lock > 6e-12
    assert step == pytest.approx(4.0, abs=0.1)

    # read the figures from the printed lines
    loop_bench.analyse_loop(tmp_path, 1.8, LOOP_ROW, LOOP_START, 12.5, LOOP_CURVE, EVEN_GAINS)
    output = capsys.readouterr().out
    figures = printed_figures(output)
    with capsys.disabled():
        print(output)
    assert figures["lock_error_ps"] == pytest.approx(lock * 1e12, abs=0.01)
    assert figures["step_error_pct"] == pytest.approx(step, abs=0.01)
    # the kick at cycle 3 sits at the start of the fit from the third edge, so only the first-edge fit is exact here
    assert figures["gain_ratio_first_edge"] == pytest.approx(1.0, abs=0.05)
    assert np.isfinite(figures["gain_ratio"]) and np.isfinite(figures["gain_fit_residual_pct"])
    assert figures["power_mw"] == pytest.approx((SUPPLY_A + SUPPLY_D) * 1.8e3, abs=1e-3)
    assert figures["duty_pct"] == pytest.approx(100 * CLOCK_DUTY, abs=0.05)
    assert figures["cpu_s"] == pytest.approx(12.5)
    assert figures["pfd_skew_ps"] == pytest.approx((REF_DELAY - DIV_DELAY) * 1e12, abs=0.5)
    assert figures["c1_slope_mv_us"] == pytest.approx(0.0, abs=1e-6)
    assert figures["charge_gain_up"] == 1.0 and figures["charge_gain_down"] == 1.0
    assert (tmp_path / "trajectory.txt").is_file()


def test_loop_figures_fail_on_a_short_missing_or_garbled_run(tmp_path):
    errors = model_errors(loop_bench.PHASE_STEP)
    with pytest.raises(ValueError):
        loop_bench.analyse_loop(tmp_path, 1.8, LOOP_ROW, LOOP_START, 1.0, LOOP_CURVE, EVEN_GAINS)
    write_loop_run(tmp_path, errors, cycles=loop_bench.SETTLED_CYCLES + 5)
    with pytest.raises(BenchError):
        loop_bench.analyse_loop(tmp_path, 1.8, LOOP_ROW, LOOP_START, 1.0, LOOP_CURVE, EVEN_GAINS)
    write_loop_run(tmp_path, errors)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        loop_bench.analyse_loop(tmp_path, 1.8, LOOP_ROW, LOOP_START, 1.0, LOOP_CURVE, EVEN_GAINS)


# loop figures of a run whose loop gain is 1.2 times the model's, with C1 ramping in lock
KNOWN_RATIO = 1.2
KNOWN_C1_SLOPE = -2.4e3


@pytest.fixture(scope="module")
def known_gain_figures(tmp_path_factory):
    # From the third edge, where the gain fit starts, the run is the model at 1.2 times Icp started
    # with its filter at rest, as the run's constant filter nodes show there.
    head = model_errors(loop_bench.PHASE_STEP, KNOWN_RATIO)
    start = loop_bench.FIT_START_CYCLE
    errors = np.concatenate([head[:start], model_errors(head[start], KNOWN_RATIO, LOOP_CYCLES - start)])
    folder = tmp_path_factory.mktemp("known_gain")
    write_loop_run(folder, errors, c1_slope=KNOWN_C1_SLOPE)
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        loop_bench.analyse_loop(folder, 1.8, LOOP_ROW, LOOP_START, 1.0, LOOP_CURVE, EVEN_GAINS)
    return printed_figures(output.getvalue())


def test_loop_gain_ratio_of_a_known_run(known_gain_figures):
    print(f"gain ratio {known_gain_figures['gain_ratio']:.4f}, residual "
          f"{known_gain_figures['gain_fit_residual_pct']:.3f}%, run made at {KNOWN_RATIO}")
    assert known_gain_figures["gain_ratio"] == pytest.approx(KNOWN_RATIO, abs=0.005)
    assert known_gain_figures["gain_fit_residual_pct"] < 0.1


def test_c1_slope_of_a_known_ramp(known_gain_figures):
    print(f"C1 slope {known_gain_figures['c1_slope_mv_us']:.4f} mV/us, ramp {KNOWN_C1_SLOPE * 1e-3:.4f} mV/us")
    assert known_gain_figures["c1_slope_mv_us"] == pytest.approx(KNOWN_C1_SLOPE * 1e-3, rel=1e-6)


# oscillator power figures from the bench's own lines
def fake_ramp(setup, band):
    """Ramp of a band 100 MHz above the one below it, 150 MHz/V about 0.85 V."""
    volts = np.array(osc.CURVE_POINTS)
    freqs = 3.2e9 + 100e6 * (band - 8) + 150e6 * (volts - 0.85)
    whole = {"triode_share": 0.3, "triode_device": "a", "tap_low_v": 0.4, "vct_v": 0.9, "tap_ratio": 0.6,
             "phase_deg": 0.5, "vpeak_v": 1.2, "vpeak_pair": "a_p-a_n"}
    return {"vtune_v": volts.tolist(), "f_hz": freqs.tolist(), "kvco_hz_v": [150e6] * volts.size,
            "lag_hz": [0.0] * volts.size, "whole": whole}


def fake_ends(setup, band):
    """Window ends of a band 100 MHz above the one below it, 150 MHz/V about 0.85 V."""
    ends = {}
    for name, volts in (("low", osc.END_LOW), ("high", osc.END_HIGH)):
        ends[name] = {"f_hz": 3.2e9 + 100e6 * (band - 8) + 150e6 * (volts - 0.85), "phase_deg": 0.5,
                      "triode_share": 0.3, "triode_device": "a", "tap_low_v": 0.4, "vct_v": 0.9, "tap_ratio": 0.6,
                      "vpeak_v": 1.2, "vpeak_pair": "a_p-a_n"}
    return ends


def test_oscillator_bench_prints_the_static_run_power(tmp_path, monkeypatch, capsys):
    for name in ("header", "netlist"):
        (tmp_path / name).write_text("* stand-in\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / name))
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("FOGEL_JOBS", "1")
    monkeypatch.setattr("sys.argv", ["osc.py"])

    # stand in for every run, keeping the static runs' power arithmetic
    data = oscillator_currents()
    monkeypatch.setattr(osc, "Setup", lambda header, netlist, folder: PowerSetup(data))
    monkeypatch.setattr(osc, "run", lambda folder, name, text: "place")
    monkeypatch.setattr(osc, "settled", lambda t, data, mode, start, stop=None: {
        "f_hz": 3.2e9, "phase_deg": 0.5, "triode_share": 0.3, "triode_device": "a", "tap_low_v": 0.4,
        "vct_v": 0.9, "tap_ratio": 0.6})
    monkeypatch.setattr(osc, "end_run", fake_ends)
    monkeypatch.setattr(osc, "read_stress", lambda place, pairs: {})
    monkeypatch.setattr(osc, "stress_peak", lambda values: (1.2, "a_p-a_n"))
    monkeypatch.setattr(osc, "ramp_run", fake_ramp)
    monkeypatch.setattr(osc, "ramp_frequency", lambda ramp, volts: float(np.interp(volts, ramp["vtune_v"],
                                                                                    ramp["f_hz"])))
    monkeypatch.setattr(osc, "supply_spur", lambda setup, band, vtune: (-60.0, None))
    monkeypatch.setattr(osc, "switch_resistance", lambda header, netlist, folder, common_v: (20.0, 25.0))

    assert osc.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    print(", ".join(f"{name} {figures[name]:.4f} mW" for name in ("core_power_mw", "tapa_power_mw", "tapb_power_mw")))
    assert figures["kvco_band"] == 8
    assert figures["fmin_ghz"] == pytest.approx(2.3325, abs=1e-6)
    assert figures["fmax_ghz"] == pytest.approx(3.9675, abs=1e-6)
    assert figures["overlap_codes"] == pytest.approx(0.35, abs=1e-6)
    # every stand-in switched run reads 3.2 GHz, off each band's run from rest at the same vtune
    assert figures["mode_errors"] == 16
    assert figures["core_power_mw"] == pytest.approx(4e-3 * VDD * 1e3, abs=1e-3)
    assert figures["tapa_power_mw"] == pytest.approx(1e-3 * VDD * 1e3, abs=1e-3)
    assert figures["tapb_power_mw"] == pytest.approx(1.5e-3 * VDD * 1e3, abs=1e-3)
