# Oscillator bench measurement tests

import math
import re

import numpy as np
import pytest

from benches import osc

PERIOD = 312.5e-12


def pulse_drain(cycles, low_shares, high=0.5, points=400):
    """Drain waveform that sits at 0 V for low_shares[k] of cycle k and at high otherwise."""
    t, v = [], []
    for k in range(cycles):
        share = low_shares[k]
        local = np.linspace(0.0, PERIOD, points, endpoint=False)
        t.append(k * PERIOD + local)
        v.append(np.where(local < share * PERIOD, 0.0, high))
    t.append([cycles * PERIOD])
    v.append([0.0])
    return np.concatenate(t), np.concatenate(v)


# deep-triode share

def test_triode_share_reads_duty():
    t, drain = pulse_drain(6, [0.4] * 6)
    edges = np.arange(7) * PERIOD
    share = osc.triode_share(t, drain, np.zeros_like(t), edges)
    print(f"share {share:.4f}")
    assert share == pytest.approx(0.4, abs=0.01)


def test_triode_share_counts_drain_near_source():
    t, drain = pulse_drain(4, [0.4] * 4)
    source = np.full_like(t, 0.2)
    edges = np.arange(5) * PERIOD
    # the high level is 0.3 V above the source and the low level 0.2 V below it
    assert osc.triode_share(t, drain, source, edges) == pytest.approx(0.0, abs=0.01)
    assert osc.triode_share(t, drain + 0.15, source, edges) == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("shares, least", [
    ([0.25, 0.45, 0.45, 0.45], 0.25),
    ([0.45, 0.45, 0.45, 0.25], 0.25),
    ([0.45, 0.3, 0.45, 0.45], 0.3),
])
def test_triode_share_takes_least_cycle(shares, least):
    t, drain = pulse_drain(len(shares), shares)
    edges = np.arange(len(shares) + 1) * PERIOD
    assert osc.triode_share(t, drain, np.zeros_like(t), edges) == pytest.approx(least, abs=0.01)


def test_triode_share_of_half_sine():
    t = np.linspace(0.0, 5 * PERIOD, 20001)
    phase = np.mod(t / PERIOD, 1.0)
    drain = np.where(phase < 0.5, 0.0, 0.63 * np.sin(2 * np.pi * (phase - 0.5)))
    expected = 0.5 + 2 * math.asin(0.1 / 0.63) / (2 * math.pi)
    edges = np.arange(6) * PERIOD
    assert osc.triode_share(t, drain, np.zeros_like(t), edges) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("change", ["nan", "short", "edges", "order"])
def test_triode_share_rejects_bad_input(change):
    t, drain = pulse_drain(4, [0.4] * 4)
    source = np.zeros_like(t)
    edges = np.arange(5) * PERIOD
    if change == "nan":
        drain[10] = np.nan
    elif change == "short":
        source = source[:-3]
    elif change == "edges":
        edges = edges[:1]
    elif change == "order":
        edges = edges[::-1]
    with pytest.raises(ValueError):
        osc.triode_share(t, drain, source, edges)


# band overlap

def ladder(widths, step=40e6, start=2.9e9):
    return {band: {"f_centre_hz": start + step * band, "f_low_hz": start + step * band - width / 2,
                   "f_high_hz": start + step * band + width / 2} for band, width in enumerate(widths)}


def test_overlap_of_even_ladder():
    # each band is three steps wide, so neighbours share two steps
    assert osc.overlap_codes(ladder([120e6] * 16)) == pytest.approx(2.0)
    assert osc.overlap_codes(ladder([90e6] * 16)) == pytest.approx(1.25)


@pytest.mark.parametrize("narrow", [0, 7, 15])
def test_overlap_takes_least_pair(narrow):
    widths = [120e6] * 16
    widths[narrow] = 40e6
    # a band one step wide overlaps each neighbour by one step
    assert osc.overlap_codes(ladder(widths)) == pytest.approx(1.0)


def test_overlap_of_falling_ladder_is_negative():
    bands = ladder([120e6] * 16)
    bands[5]["f_centre_hz"], bands[6]["f_centre_hz"] = bands[6]["f_centre_hz"], bands[5]["f_centre_hz"]
    assert osc.overlap_codes(bands) == -1.0


def test_overlap_needs_two_bands():
    with pytest.raises(ValueError):
        osc.overlap_codes(ladder([120e6]))


# device stress

def test_stress_peak_names_worst_pair():
    values = {("a", "b"): 1.2, ("c", "d"): 1.85, ("e", "0"): 0.4}
    assert osc.stress_peak(values) == (1.85, "c to d")
    values = {("c", "d"): 0.9, ("e", "0"): 1.91, ("a", "b"): 1.2}
    assert osc.stress_peak(values) == (1.91, "e to 0")


@pytest.mark.parametrize("values", [{}, {("a", "b"): float("nan")}, {("a", "b"): None}, {("a", "b"): -0.1}])
def test_stress_peak_rejects_bad_values(values):
    with pytest.raises(ValueError):
        osc.stress_peak(values)


def test_read_stress(tmp_path):
    pairs = [("a", "b"), ("c", "0"), ("d", "e")]
    (tmp_path / "stress.txt").write_text("stress0 = 1.2500000000e+00\nstress1 = 1.9100000000e+00\n"
                                         "stress2 = 3.0000000000e-01\n")
    values = osc.read_stress(tmp_path, pairs)
    assert values == {("a", "b"): 1.25, ("c", "0"): 1.91, ("d", "e"): 0.3}
    assert osc.stress_peak(values) == (1.91, "c to 0")


@pytest.mark.parametrize("text", [None, "stress0 = 1.2\nstress2 = 0.3\n", "stress0 = 1.2\nstress1 = 1.x\nstress2 = 0.3\n",
                                  "stress0 = 1.2\n"])
def test_read_stress_rejects_missing_or_garbled(tmp_path, text):
    if text is not None:
        (tmp_path / "stress.txt").write_text(text)
    with pytest.raises(osc.BenchError):
        osc.read_stress(tmp_path, [("a", "b"), ("c", "0"), ("d", "e")])


def test_stress_pairs_cover_every_terminal_pair(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt leaf vdda vss in out\n"
                       "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                       "rload vdda out 1k\n.ends leaf\n")
    level = tmp_path / "level.sp"
    level.write_text(".subckt oscillator vdda vss in out\nxleaf vdda vss in mid leaf\n.ends oscillator\n")
    pairs = osc.stress_pairs(str(netlist), ["vdda", "0", "inp", "outp"], level)
    assert pairs == [("0", "inp"), ("0", "x1.mid"), ("inp", "x1.mid")]


# supply spur

def modulated_edges(beta, carrier=3.2e9, ripple=5e6, stop=212e-9, drift=0.0):
    """Rising edges of a carrier phase-modulated by beta radians at the ripple frequency."""
    t = np.arange(0.0, stop, 1 / carrier / 4)
    phase = carrier * t + beta / (2 * np.pi) * np.sin(2 * np.pi * ripple * t + 0.3) + drift * (t * 1e7) ** 2
    cycles = np.arange(math.ceil(phase[0]), math.floor(phase[-1]))
    return np.interp(cycles, phase, t)


@pytest.mark.parametrize("beta", [0.01, 0.001])
def test_spur_of_known_modulation(beta):
    spur, carrier = osc.spur_dbc(modulated_edges(beta), 5e6, 12e-9, 212e-9)
    print(f"beta {beta}: {spur:.2f} dBc")
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert carrier == pytest.approx(3.2e9, rel=1e-4)


def test_spur_ignores_slow_drift():
    spur, _ = osc.spur_dbc(modulated_edges(0.003, drift=2.0), 5e6, 12e-9, 212e-9)
    assert spur == pytest.approx(20 * math.log10(0.0015), abs=0.5)


def test_spur_rejects_short_window():
    with pytest.raises(ValueError):
        osc.spur_dbc(modulated_edges(0.01), 5e6, 12e-9, 100e-9)
    with pytest.raises(ValueError):
        osc.spur_dbc(modulated_edges(0.01)[:50], 5e6, 0.0, 212e-9)


# mode check

@pytest.mark.parametrize("phase, switched, rest, wrong", [
    (2.0, 3.200e9, 3.201e9, False),
    (-3.0, 3.201e9, 3.200e9, False),
    (178.0, 3.200e9, 3.200e9, True),
    (-179.0, 3.200e9, 3.200e9, True),
    (1.0, 3.240e9, 3.200e9, True),
    (1.0, 3.160e9, 3.200e9, True),
    (358.0, 3.200e9, 3.200e9, False),
])
def test_mode_error(phase, switched, rest, wrong):
    assert osc.mode_error(phase, switched, rest) is wrong


@pytest.mark.parametrize("phase, switched, rest", [(None, 3.2e9, 3.2e9), (0.0, float("nan"), 3.2e9), (0.0, 3.2e9, 0.0)])
def test_mode_error_rejects_missing_input(phase, switched, rest):
    with pytest.raises(ValueError):
        osc.mode_error(phase, switched, rest)


# tuning curve from a ramp

def s_curve(volts):
    return 3.2e9 + 60e6 * np.tanh((volts - 0.85) / 0.25)


def test_ramp_curve_cancels_lag():
    rising_volts = np.linspace(0.35, 1.35, 300)
    falling_volts = rising_volts[::-1]
    lag = 0.02
    volts = np.concatenate([rising_volts, falling_volts])
    freqs = np.concatenate([s_curve(rising_volts - lag), s_curve(falling_volts + lag)])
    rising = np.concatenate([np.ones(300, bool), np.zeros(300, bool)])
    points = [0.4, 0.85, 1.3]
    values, slopes, difference = osc.ramp_curve(volts, freqs, rising, points)
    exact_slope = 60e6 / 0.25 / np.cosh((np.array(points) - 0.85) / 0.25) ** 2
    np.testing.assert_allclose(values, s_curve(np.array(points)), rtol=2e-4)
    np.testing.assert_allclose(slopes, exact_slope, rtol=0.05)
    assert difference[1] < 0


def test_ramp_curve_rejects_thin_data():
    volts = np.linspace(0.35, 0.6, 30)
    with pytest.raises(ValueError):
        osc.ramp_curve(volts, s_curve(volts), np.ones(30, bool) & (np.arange(30) < 15), [0.4, 1.3])


@pytest.mark.parametrize("sign", [1, -1])
def test_band_summary(sign):
    volts = np.array(osc.CURVE_POINTS)
    freqs = 3.2e9 + sign * 60e6 * np.tanh((volts - 0.9) / 0.25)
    slopes = sign * 60e6 / 0.25 / np.cosh((volts - 0.9) / 0.25) ** 2
    summary = osc.band_summary(volts, freqs, slopes)
    assert summary["v_centre_v"] == pytest.approx(0.9, abs=0.01)
    assert summary["f_low_hz"] == pytest.approx(freqs.min())
    assert summary["f_high_hz"] == pytest.approx(freqs.max())
    assert summary["kvco_hz_v"] == pytest.approx(sign * 240e6, rel=0.05)


# vtune through the loop filter

def deck_lines(**options):
    text = osc.deck("header.spice", "cells.spice", "level.sp", ["vdd_xtapa", "vdd_xtapb"], "title", 9, "0.7000",
                    1e-9, nodeset="start_state.sp", **options)
    return text.splitlines()


def test_deck_drives_the_filter_input():
    lines = deck_lines(through_filter=True)
    print("\n".join(line for line in lines if "vtune" in line))
    assert "vt vtune_in 0 0.7000" in lines
    assert "xfilter vtune_in vtune 0 lpf" in lines
    assert not any(line.startswith("vt vtune 0") for line in lines)
    wrdata = next(line for line in lines if line.startswith("wrdata"))
    assert wrdata.split()[-1] == "v(vtune_in)"
    assert osc.wave_names(["a"], through_filter=True)[-1] == "vtune_in"


def test_deck_holds_vtune_directly_by_default():
    lines = deck_lines()
    assert "vt vtune 0 0.7000" in lines
    assert not any("lpf" in line or "vtune_in" in line for line in lines)
    assert "vtune_in" not in osc.wave_names(["a"])


def test_rippled_vtune_biases_the_cycle_sample():
    frequency = 3.2e9
    t = np.linspace(0, 40 / frequency, 40 * 200 + 1)
    core = np.sin(2 * np.pi * frequency * t)
    ripple = 0.7 + 0.05 * np.cos(2 * np.pi * 2 * frequency * t)
    source = np.full_like(t, 0.7)
    _, freqs, rippled = osc.cycle_frequency(t, core, ripple, 0.0)
    _, _, clean = osc.cycle_frequency(t, core, source, 0.0)
    print(f"rippled sample {rippled.mean():.4f} V, filter input {clean.mean():.4f} V")
    assert np.mean(freqs) == pytest.approx(frequency, rel=1e-4)
    assert rippled.mean() == pytest.approx(0.75, abs=1e-3)
    assert clean.mean() == pytest.approx(0.70, abs=1e-9)


# missing input

def test_bench_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["osc.py"])
    assert osc.main() == 2


# power-up start state

def test_power_up_deck_ramps_every_source_and_skips_the_operating_point():
    text = osc.power_up_deck("header.spice", "cells.spice", "level.sp", ["vdd_xtapa", "vdd_xtapb"])
    lines = text.splitlines()
    sources = [line for line in lines if re.match(r"^v\w+ \S+ 0 ", line)]
    print("\n".join(sources))
    assert sources and all(" pwl(0 0 5e-08 " in line for line in sources)
    assert "vt vtune 0 pwl(0 0 5e-08 0.35)" in lines
    assert not any(line.startswith(("ikick", ".nodeset")) for line in lines)
    assert not any(line.strip() == ".include" for line in lines)
    assert ".option method=gear bypass=1 itl1=1000" in lines
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in lines)


def write_state_raw(path, values):
    names = ["time"] + list(values)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 2", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, scale in enumerate((0.0, 1.0)):
        lines.append(f" {number}\t{3e-6 * number:.9e}")
        lines += [f"\t{scale * value:.9e}" for value in values.values()]
    path.write_text("\n".join(lines) + "\n")


REST = {"v(vdda)": 1.8, "v(x1.a_p)": 0.1702, "v(x1.a_n)": 0.1701, "v(x1.b_p)": 0.1703, "v(x1.b_n)": 0.1703,
        "v(x1.xcore.vg)": 0.82, "v(xdiv.q1)": 1.8, "v(x1.xbank.on0)": 1.8, "v(x1.xcore.xvap.cg_int1)": 0.3, "v(x1.xcore.xvap1.p2)": 0.35,
        "i(vosc)": -5e-3, "v(vdd_xtapa)": 1.8}


def test_rest_nodes_keep_the_settable_nodes_of_the_last_point(tmp_path):
    write_state_raw(tmp_path / "power_up.raw", REST)
    nodes = osc.rest_nodes(osc.last_point(tmp_path / "power_up.raw"), ["vdd_xtapa", "vdd_xtapb"])
    assert nodes == pytest.approx({"x1.a_p": 0.1702, "x1.a_n": 0.1701, "x1.b_p": 0.1703, "x1.b_n": 0.1703,
                                   "x1.xcore.vg": 0.82})
    text = osc.nodeset_text(nodes, "fs")
    assert text.startswith("* oscillator start state at fs")
    assert ".nodeset v(x1.a_n)=0.1701 v(x1.a_p)=0.1702" in text


def test_rest_nodes_fail_on_a_swinging_tank_or_a_bad_file(tmp_path):
    swinging = dict(REST, **{"v(x1.b_n)": 0.1803})
    write_state_raw(tmp_path / "swing.raw", swinging)
    with pytest.raises(osc.BenchError, match="not at rest"):
        osc.rest_nodes(osc.last_point(tmp_path / "swing.raw"), [])
    write_state_raw(tmp_path / "nan.raw", dict(REST, **{"v(x1.xcore.vg)": math.nan}))
    with pytest.raises(osc.BenchError):
        osc.rest_nodes(osc.last_point(tmp_path / "nan.raw"), [])
    write_state_raw(tmp_path / "cut.raw", REST)
    (tmp_path / "cut.raw").write_text((tmp_path / "cut.raw").read_text().rsplit("\n", 3)[0])
    with pytest.raises(osc.BenchError):
        osc.last_point(tmp_path / "cut.raw")
    with pytest.raises(osc.BenchError):
        osc.last_point(tmp_path / "missing.raw")


# Kvco spread over the middle of the window
def test_kvco_ratio_reads_the_middle_points_only():
    volts = [round(0.4 + 0.1 * k, 2) for k in range(10)]
    slopes = [20e6, 60e6, 100e6, 150e6, 180e6, 200e6, 160e6, 80e6, 30e6, 10e6]
    assert osc.kvco_ratio(volts, slopes) == pytest.approx(200 / 80)
    assert osc.kvco_ratio(volts[::-1], slopes[::-1]) == pytest.approx(200 / 80)
    with pytest.raises(ValueError):
        osc.kvco_ratio(volts[:2], slopes[:2])
    with pytest.raises(ValueError):
        osc.kvco_ratio(volts, [-s for s in slopes])
