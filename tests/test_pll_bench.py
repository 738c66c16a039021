# Band search, lock point and trim of the loop bench

import re

import numpy as np
import pytest

from benches import pll
from model import loop


def ladder(start=2.88e9, step=40e6):
    return {code: start + step * code for code in range(16)}


# check the search ends on the nearest centre
def test_search_picks_nearest_centre():
    centres = ladder()
    for code in range(16):
        assert pll.search_band(centres, centres[code] + 5e6) == code
        assert pll.search_band(centres, centres[code] - 5e6) == code


def test_search_takes_the_band_above_only_when_its_count_is_nearer():
    centres = ladder()
    target = 3.2e9

    # band 7 reads 253 counts, and band 8 258, 259 or 260
    centres[7] = target * (1 - 2.5 / 256)
    centres[8] = target * (1 + 2.5 / 256)
    assert pll.search_band(centres, target) == 8
    centres[8] = target * (1 + 3.5 / 256)
    assert pll.search_band(centres, target) == 7
    centres[8] = target * (1 + 4.5 / 256)
    assert pll.search_band(centres, target) == 7

    # band 7 reads 255 against band 8 at 258
    centres[7] = target * (1 - 0.5 / 256)
    centres[8] = target * (1 + 2.5 / 256)
    assert pll.search_band(centres, target) == 7


def test_search_clamps_outside_ladder():
    centres = ladder()
    assert pll.search_band(centres, 2.5e9) == 0
    assert pll.search_band(centres, 4.0e9) == 15


# check the lock point and the sign of Kvco
def test_lock_point_on_rising_curve():
    curve = lambda v: 3.1e9 + 120e6 * (np.asarray(v) - 0.4)
    vtune, kvco = pll.lock_point(curve, 3.2e9)
    assert vtune == pytest.approx(0.4 + 100 / 120, abs=1e-6)
    assert kvco == pytest.approx(120e6, rel=1e-6)


def test_lock_point_on_falling_curve():
    curve = lambda v: 3.3e9 - 120e6 * (np.asarray(v) - 0.4)
    vtune, kvco = pll.lock_point(curve, 3.2e9)
    assert vtune == pytest.approx(0.4 + 100 / 120, abs=1e-6)
    assert kvco == pytest.approx(-120e6, rel=1e-6)


def test_lock_point_outside_band_fails():
    curve = lambda v: 3.0e9 + 100e6 * np.asarray(v)
    with pytest.raises(pll.BenchError):
        pll.lock_point(curve, 3.2e9)


def test_figure_rejects_nan(capsys):
    with pytest.raises(pll.BenchError):
        pll.figure("x", float("nan"))
    pll.figure("bw_min_mhz", 2.5)
    assert capsys.readouterr().out.strip() == "bw_min_mhz = 2.5"


# check the model bench's worst-of figures on unequal rows, whatever their order
WORST_ROWS = [{"bandwidth": 2.31e6, "margin": 58.4, "bandwidth_3db": 3.62e6, "peaking": 1.41},
              {"bandwidth": 2.05e6, "margin": 61.2, "bandwidth_3db": 3.95e6, "peaking": 1.18},
              {"bandwidth": 2.57e6, "margin": 56.9, "bandwidth_3db": 3.37e6, "peaking": 1.72}]


def test_model_bench_worst_figures(capsys):
    expected = {"bw_min_mhz": 2.05, "bw_max_mhz": 2.57, "pm_min_deg": 56.9, "bw3db_min_mhz": 3.37,
                "bw3db_max_mhz": 3.95, "peaking_max_db": 1.72}
    for order, rows in (("given", WORST_ROWS), ("reversed", WORST_ROWS[::-1])):
        pll.worst_figures(rows)
        printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}
        with capsys.disabled():
            print(f"rows {order}: " + ", ".join(f"{name} {value:g}" for name, value in printed.items()))
        assert printed == pytest.approx(expected, rel=1e-6)


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(pll.BenchError):
        pll.environment()


# check the loop bench's reference and its range
def test_loop_reference_defaults_to_100_mhz(monkeypatch):
    monkeypatch.delenv("FOGEL_LOOP_FREF_MHZ", raising=False)
    assert pll.loop_reference() == 100e6


@pytest.mark.parametrize("text, fref", [("97.5", 97.5e6), ("102.5", 102.5e6), ("100", 100e6), (" 98.25 ", 98.25e6)])
def test_loop_reference_read_in_mhz(monkeypatch, text, fref):
    monkeypatch.setenv("FOGEL_LOOP_FREF_MHZ", text)
    assert pll.loop_reference() == fref


@pytest.mark.parametrize("text", ["", "fast", "97.5MHz", "nan", "inf", "97.4", "102.6", "97.5e6", "0.1"])
def test_loop_reference_outside_the_range_fails(monkeypatch, text):
    monkeypatch.setenv("FOGEL_LOOP_FREF_MHZ", text)
    with pytest.raises(pll.BenchError, match="FOGEL_LOOP_FREF_MHZ"):
        pll.loop_reference()


def test_loop_bench_needs_a_row_at_its_reference(tmp_path):
    from benches import loop as loop_bench
    with pytest.raises(pll.BenchError, match="97.5 MHz"):
        loop_bench.loop_bench("header.spice", "cells.spice", tmp_path, 1.8, [{"fref": 100e6}], fref=97.5e6)


# check Kvco is the local slope at lock on an S-shaped curve
def s_curve(points, width=0.395, amplitude=60e6):
    return 3.2e9 + amplitude * np.tanh((np.asarray(points) - 0.85) / width)


def test_lock_kvco_is_local_slope_of_nine_points():
    points = np.linspace(0.4, 1.3, 9)
    curve = pll.tuning_curve({"vtune_v": list(points), "f_hz": list(s_curve(points))})
    chord = (s_curve(1.3) - s_curve(0.4)) / 0.9
    for target in (3.2e9, 3.2e9 + 30e6):
        vtune, kvco = pll.lock_point(curve, target)
        local = 60e6 / 0.395 / np.cosh((vtune - 0.85) / 0.395) ** 2
        print(f"target {target / 1e9:.3f} GHz: vtune {vtune:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
              f"local {local / 1e6:.1f}, chord {chord / 1e6:.1f}")
        assert vtune == pytest.approx(0.85 + 0.395 * np.arctanh((target - 3.2e9) / 60e6), abs=2e-3)
        assert kvco == pytest.approx(local, rel=0.03)
    assert pll.lock_point(curve, 3.2e9)[1] / chord > 1.35


def test_tuning_curve_needs_nine_points():
    points = [0.4, 0.85, 1.3]
    with pytest.raises(pll.BenchError):
        pll.tuning_curve({"vtune_v": points, "f_hz": list(s_curve(points))})
    points = list(np.linspace(0.4, 1.3, 9))
    with pytest.raises(pll.BenchError):
        pll.tuning_curve({"vtune_v": points, "f_hz": list(s_curve(points))[:-1]})
    garbled = list(s_curve(points))
    garbled[4] = float("nan")
    with pytest.raises(pll.BenchError):
        pll.tuning_curve({"vtune_v": points, "f_hz": garbled})


# check the filter fit returns known values
def ac_data(values, frequency=np.logspace(5, 9, 81)):
    params = loop.LoopParameters(icp=1.0, kvco=1.0, **values)
    s = loop.laplace(frequency)
    impedance = loop.impedance(params, s)
    vtune = impedance * loop.vtune_transfer(params, s)
    return (np.column_stack([frequency, impedance.real, impedance.imag]),
            np.column_stack([frequency, vtune.real, vtune.imag]))


def test_filter_fit_recovers_values():
    values = {"r1": 7.1e3, "c1": 50e-12, "c2": 0.8e-12, "r3": 170.0, "c3": 1.15e-12, "rs": 32e3, "cs": 2.2e-12}
    fitted = pll.fit_filter(*ac_data(values))
    for name, value in values.items():
        print(f"{name} {fitted[name]:.4g} against {value:.4g}")
        assert fitted[name] == pytest.approx(value, rel=1e-3)


def test_filter_fit_recovers_the_shunt_at_vtune():
    values = {"r1": 6.5e3, "c1": 53e-12, "c2": 0.6e-12, "r3": 230.0, "c3": 1.4e-12, "rs": 34e3, "cs": 2.1e-12}
    fitted = pll.fit_filter(*ac_data(values))
    for name, value in values.items():
        print(f"{name} {fitted[name]:.4g} against {value:.4g}")
        assert fitted[name] / value == pytest.approx(1, abs=1e-3)


def test_filter_fit_names_the_larger_branch_r1():
    values = {"r1": 32e3, "c1": 2.2e-12, "c2": 0.8e-12, "r3": 170.0, "c3": 1.15e-12, "rs": 7.1e3, "cs": 50e-12}
    fitted = pll.fit_filter(*ac_data(values))
    assert fitted["r1"] / 7.1e3 == pytest.approx(1, abs=1e-3)
    assert fitted["c1"] / 50e-12 == pytest.approx(1, abs=1e-3)
    assert fitted["rs"] / 32e3 == pytest.approx(1, abs=1e-3)
    assert fitted["cs"] / 2.2e-12 == pytest.approx(1, abs=1e-3)


def test_filter_fit_rejects_bad_data():
    values = {"r1": 6.2e3, "c1": 56e-12, "c2": 0.67e-12, "r3": 200.0, "c3": 1.3e-12, "rs": 36e3, "cs": 2e-12}
    data_in, data_out = ac_data(values)
    with pytest.raises(pll.BenchError):
        pll.fit_filter(data_in[:5], data_out[:5])
    with pytest.raises(pll.BenchError):
        pll.fit_filter(data_in, data_out[:-1])

    # an inductive pump node is no RC filter
    wrong = data_in.copy()
    wrong[:, 2] = -wrong[:, 2]
    with pytest.raises(pll.BenchError):
        pll.fit_filter(wrong, data_out)


# check a response 3% off at one frequency fails the 2% limit, while the exact response fits
def test_filter_fit_rejects_a_three_percent_miss():
    values = {"r1": 6.2e3, "c1": 56e-12, "c2": 0.67e-12, "r3": 200.0, "c3": 1.1e-12, "rs": 36e3, "cs": 2.2e-12}
    data_in, data_out = ac_data(values)
    fitted = pll.fit_filter(data_in, data_out)
    assert fitted["r1"] / values["r1"] == pytest.approx(1, abs=1e-3)

    # scale both nodes at 10 MHz, so that the pump node's impedance alone is off
    row = 40
    assert data_in[row, 0] == pytest.approx(10e6)
    data_in[row, 1:] *= 1.03
    data_out[row, 1:] *= 1.03
    with pytest.raises(pll.BenchError, match=r"misses the simulated response by 2\.[5-9]%"):
        pll.fit_filter(data_in, data_out)


# every resistor moves by one factor, every MIM capacitor by another and C2 with the pump's drain, beyond the corners
@pytest.mark.parametrize("resistors", [0.7, 1.4])
@pytest.mark.parametrize("capacitors", [0.7, 1.4])
@pytest.mark.parametrize("shunt", [0.7, 1.4])
def test_filter_fit_recovers_the_corners(resistors, capacitors, shunt):
    drawn = {"r1": 6.2e3, "c1": 56.1e-12, "c2": 0.67e-12, "r3": 200.0, "c3": 1.115e-12, "rs": 36e3, "cs": 2e-12}
    values = {name: value * (resistors if name[0] == "r" else capacitors) for name, value in drawn.items()}
    values["c2"] = shunt * drawn["c2"]
    fitted = pll.fit_filter(*ac_data(values))
    print(", ".join(f"{name} {fitted[name] / value:.6f}" for name, value in values.items()))
    for name, value in values.items():
        assert fitted[name] / value == pytest.approx(1, abs=1e-3)


def test_filter_fit_rejects_a_value_at_its_bound():
    # a sense resistor 3.6 times its start can only be fitted with rs at its bound
    values = {"r1": 6.2e3, "c1": 56e-12, "c2": 0.67e-12, "r3": 200.0, "c3": 1.1e-12, "rs": 130e3, "cs": 2e-12}
    with pytest.raises(pll.BenchError, match="rs to its bound"):
        pll.fit_filter(*ac_data(values))

    # a C2 four times its start cannot be fitted at all
    values.update(rs=36e3, c2=2.7e-12)
    with pytest.raises(pll.BenchError, match="bound"):
        pll.fit_filter(*ac_data(values))


def test_filter_fit_rejects_a_response_that_is_not_a_number():
    values = {"r1": 6.2e3, "c1": 56e-12, "c2": 0.67e-12, "r3": 200.0, "c3": 1.3e-12, "rs": 36e3, "cs": 2e-12}
    data_in, data_out = ac_data(values)
    for row, column in ((40, 1), (0, 2)):
        garbled = data_in.copy()
        garbled[row, column] = np.nan
        with pytest.raises(pll.BenchError, match="not a number"):
            pll.fit_filter(garbled, data_out)

    # a pump node shorted at one frequency makes the transfer to vtune infinite
    shorted = data_in.copy()
    shorted[60, 1:] = 0.0
    with pytest.raises(pll.BenchError, match="not a number"):
        pll.fit_filter(shorted, data_out)


def test_filter_fit_reports_a_failure_inside_its_model(monkeypatch):
    def broken(params, s):
        raise ValueError("no impedance")

    values = {"r1": 6.2e3, "c1": 56e-12, "c2": 0.67e-12, "r3": 200.0, "c3": 1.3e-12, "rs": 36e3, "cs": 2e-12}
    data = ac_data(values)
    monkeypatch.setattr(pll.linear, "impedance", broken)
    with pytest.raises(pll.BenchError, match="no impedance"):
        pll.fit_filter(*data)


# check the loop run's operating point is judged from its log
def test_loop_operating_point_check(tmp_path):
    from benches import loop as loop_bench
    good = tmp_path / "good.log"
    good.write_text("Using KLU as Direct Linear Solver\n\nInitial Transient Solution\n--------------------------\n")
    loop_bench.check_operating_point(good)
    for name, text in (("gmin.log", "Note: Starting dynamic gmin stepping\nInitial Transient Solution\n"),
                       ("source.log", "Note: Starting source stepping\nInitial Transient Solution\n"),
                       ("none.log", "Using KLU as Direct Linear Solver\n"),
                       ("empty.log", "")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(pll.BenchError):
            loop_bench.check_operating_point(path)
    with pytest.raises(OSError):
        loop_bench.check_operating_point(tmp_path / "missing.log")


# check the power-up run is judged from its log, which must show no operating point
def test_loop_power_up_check(tmp_path):
    from benches import loop as loop_bench
    good = tmp_path / "good.log"
    good.write_text("Using KLU as Direct Linear Solver\n\nNo. of Data Rows : 310\n")
    loop_bench.check_power_up(good)
    for name, text in (("gmin.log", "Note: Starting dynamic gmin stepping\n"),
                       ("op.log", "Initial Transient Solution\n--------------------------\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(pll.BenchError):
            loop_bench.check_power_up(path)
    with pytest.raises(OSError):
        loop_bench.check_power_up(tmp_path / "missing.log")


# check the rest deck powers every source up from zero and starts without an operating point
def test_loop_rest_deck_powers_up():
    from benches import loop as loop_bench
    row = {"band": 8, "trim": 7, "fref": 100e6}
    lines = loop_bench.loop_deck("header.spice", "cells.spice", row, "state.sp", loop_bench.REST_TIME,
                                 "loop_rest").splitlines()
    print("\n".join(line for line in lines if line.startswith("v")))
    assert "vsupply vdd 0 pwl(0 0 5e-08 {vdd})" in lines
    assert "vtrim0 trim0 0 pwl(0 0 5e-08 {vdd})" in lines and "vtrim3 trim3 0 {0}" in lines
    assert "vhold hold 0 pwl(0 0 5e-08 {vdd})" in lines
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in lines)
    closed = loop_bench.loop_deck("header.spice", "cells.spice", row, "state.sp", 1e-6, "loop",
                                  reference_delay=5e-9).splitlines()
    assert "vsupply vdd 0 {vdd}" in closed
    assert not any(line.endswith(" uic") for line in closed)


# device bypass froze the pump's cascode tails in the closed loop, so only the quiet rest run takes it
def test_running_loop_decks_leave_device_bypass_off():
    from benches import loop as loop_bench
    row = {"band": 8, "trim": 7, "fref": 100e6}
    rest = loop_bench.loop_deck("header.spice", "cells.spice", row, "state.sp", loop_bench.REST_TIME, "loop_rest")
    closed = loop_bench.loop_deck("header.spice", "cells.spice", row, "state.sp", 1e-6, "loop", reference_delay=5e-9)
    held = loop_bench.loop_deck("header.spice", "cells.spice", row, "state.sp", 1e-7, "loop_probe1",
                                reference_delay=5e-9, hold_release=2e-7)
    found = {}
    for name, deck in (("rest", rest), ("closed", closed), ("held", held)):
        options = [line for line in deck.splitlines() if line.lower().startswith(".option")]
        print(name, options)
        assert len(options) == 1 and "klu" in options[0]
        found[name] = "bypass" in options[0].lower()
    assert found == {"rest": True, "closed": False, "held": False}


def write_raw(path, names, points):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, point in enumerate(points):
        lines.append(f" {number}\t{point[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")


def rest_names():
    from benches import loop as loop_bench
    return sorted(set(loop_bench.FILTER_NODES) | set(loop_bench.SLOW_NODES) | set(loop_bench.SLOW_NODES.values()))


# check the rest state is read from the last point of the raw file, without driven or internal nodes
def test_loop_rest_nodes(tmp_path):
    from benches import loop as loop_bench
    nodes = rest_names()
    dropped = ["v(vdda)", "en", "xpll.xosc.xcoila.xop", "l.xpll.xosc.xcoila.lop#branch", "xpll.xosc.xcore.xvap.cg_int1",
               "i(vsupply)", "v(m.xpll.xpfd.xupff.x0.msky130_fd_pr__nfet_01v8#body)",
               "v(m.xpll.xpfd.xupff.x0.msky130_fd_pr__nfet_01v8#dbody)"]
    names = ["time"] + dropped + ["v(xpll.xpfd.xupff.a_27_47#)"] + nodes
    first = [0.0] + [1.8, 1.8, 0.2, 1e-3, 0.0, -1e-2, 0.0, 0.0] + [1.7] + [0.1] * len(nodes)
    last = [4e-6] + [1.8, 1.8, 0.2, 1e-3, 0.0, -1e-2, 0.0, 0.0] + [1.75] + [0.5 + 0.01 * index for index in range(len(nodes))]
    write_raw(tmp_path / "rest.raw", names, [first, last])
    read = loop_bench.read_nodes(tmp_path / "rest.raw")
    print(f"{len(read)} nodes read")
    assert sorted(read) == sorted(nodes + ["xpll.xpfd.xupff.a_27_47#"])
    assert read["xpll.xpfd.xupff.a_27_47#"] == pytest.approx(1.75)
    for index, node in enumerate(nodes):
        assert read[node] == pytest.approx(0.5 + 0.01 * index)

    # a garbled value, a missing slow node, a cut file and a missing file fail
    write_raw(tmp_path / "nan.raw", names, [first, last[:-1] + [float("nan")]])
    keep = [index for index, name in enumerate(names) if name != "vtune"]
    write_raw(tmp_path / "short.raw", [names[index] for index in keep], [[first[index] for index in keep],
                                                                          [last[index] for index in keep]])
    cut = tmp_path / "cut.raw"
    cut.write_text((tmp_path / "rest.raw").read_text().rsplit("\n", 4)[0])
    for name in ("nan.raw", "short.raw", "cut.raw", "missing.raw"):
        with pytest.raises(pll.BenchError):
            loop_bench.read_nodes(tmp_path / name)


# check a divided clock at the reference period passes, and one divided by twice the ratio, one a
# count short, or one that stops fails
def test_loop_division_check():
    from benches import loop as loop_bench
    period = 10e-9
    loop_bench.check_division(np.array([8.3e-9, 11.5e-9, 21.5e-9, 31.502e-9, 41.499e-9]), period, 20e-9)
    for edges in (np.array([21.5e-9, 41.5e-9, 61.5e-9, 81.5e-9]), np.array([21.5e-9, 31.19e-9, 40.88e-9]),
                  np.array([21.5e-9, 31.5e-9])):
        with pytest.raises(pll.BenchError):
            loop_bench.check_division(edges, period, 20e-9)


# check one missing edge among good ones fails, because the check must judge the interval farthest off
def test_loop_division_check_finds_one_missing_edge():
    from benches import loop as loop_bench
    period = 10e-9
    good = np.array([21.5e-9, 31.51e-9, 41.49e-9, 51.5e-9, 61.5e-9, 71.5e-9])
    loop_bench.check_division(good, period, 20e-9)
    with pytest.raises(pll.BenchError, match="20.00 ns apart"):
        loop_bench.check_division(np.delete(good, 4), period, 20e-9)


# check the start state: filter at the chosen vtune, slow nodes moved, detector cleared, and back from its file
def test_loop_start_state(tmp_path):
    from benches import loop as loop_bench
    rest = {node: 0.4 for node in rest_names()}
    rest["xpll.xpfd.up_q"] = 1.8
    rest["xpll.xpfd.xupff.a_27_47#"] = 1.7
    shifts = {"xpll.xosc.xcore.vgf": -0.025, "xpll.xosc.vba": 0.003}
    state = loop_bench.start_state(rest, 0.87, shifts)
    assert all(state[node] == 0.87 for node in loop_bench.FILTER_NODES)
    assert state["xpll.xosc.xcore.vgf"] == pytest.approx(0.375)
    assert state["xpll.xosc.vba"] == pytest.approx(0.403)
    assert state["xpll.xosc.xcore.vg"] == pytest.approx(0.4)
    assert state["xpll.xpfd.up_q"] == 0.0
    assert rest["xpll.xosc.xcore.vgf"] == 0.4

    path = tmp_path / "state.sp"
    path.write_text(loop_bench.state_text(state, "test state"))
    assert path.read_text().startswith("* test state\n.ic v(")
    assert loop_bench.read_state(path) == pytest.approx(state)

    # a state without the filter nodes, or with a garbled value, fails
    path.write_text(".ic v(xpll.xosc.xcore.vgf)=0.8\n")
    with pytest.raises(pll.BenchError):
        loop_bench.read_state(path)
    path.write_text(loop_bench.state_text(state, "test state").replace("=0.87", "=0.8.7", 1))
    with pytest.raises(pll.BenchError):
        loop_bench.read_state(path)
    with pytest.raises(pll.BenchError):
        loop_bench.read_state(tmp_path / "missing.sp")


# check the slow nodes' settled levels are read from whole-cycle means against their references
def test_loop_slow_shifts():
    from benches import loop as loop_bench
    time = np.arange(0, 40e-9, 1e-12)
    tank = np.sin(2 * np.pi * 3.2e9 * time)
    rest = {node: 0.3 for node in rest_names()}
    rest["xpll.xosc.xcore.vgf"] = 0.302
    waves = {"time": time, loop_bench.TANK[0]: tank, loop_bench.TANK[1]: -tank}
    for node in rest_names():
        waves[node] = np.full(time.size, 0.3) + 0.2 * tank

    # a wide swing over 4 ns, about 12.8 cycles, still averages to the level
    assert loop_bench.cycle_mean(time, waves["vtune"], tank, 4e-9) == pytest.approx(0.3, abs=2e-4)
    assert loop_bench.cycle_mean(time, 0.1 + 0.0 * tank, tank, 4e-9) == pytest.approx(0.1)

    # vgf 25 mV above, then 10 mV below, the level it keeps against vg at rest
    for moved in (0.025, -0.010):
        waves["xpll.xosc.xcore.vgf"] = np.full(time.size, 0.302 + moved) + 0.2 * tank
        shifts = loop_bench.slow_shifts(waves, rest)
        print(f"vgf moved {moved * 1e3:+.0f} mV: shift {shifts['xpll.xosc.xcore.vgf'] * 1e3:+.2f} mV")
        assert shifts["xpll.xosc.xcore.vgf"] == pytest.approx(-moved, abs=3e-4)
        assert shifts["xpll.xosc.vba"] == pytest.approx(0.0, abs=3e-4)

    # a run shorter than two tank cycles fails
    with pytest.raises(pll.BenchError):
        loop_bench.cycle_mean(time[:300], waves["vtune"][:300], tank[:300], 4e-9)


# check the filter's nodes are averaged through vtune's ripple before the starting edge
def test_loop_filter_nodes():
    from benches import loop as loop_bench
    time = np.arange(0, 60e-9, 1e-12)
    span = 8 / 3.2e9
    for level, ramp in ((0.83, 0.0), (0.67, 2e6)):
        waves = {"time": time, "pump": np.full(time.size, 0.9), "zero": np.full(time.size, 0.8),
                 "vtune": level + 0.05 * np.sin(2 * np.pi * 6.4e9 * time + 1.0),
                 "sense": level + ramp * (time - 48e-9)}
        pump, zero, vtune, sense = loop_bench.filter_nodes(waves, 48.3e-9, span)
        print(f"vtune {level} V under 50 mV of ripple: {vtune:.4f} V, sense {sense:.4f} V")
        assert (pump, zero) == pytest.approx((0.9, 0.8))
        assert vtune == pytest.approx(level, abs=1e-3)
        assert sense == pytest.approx(level + ramp * (48.3e-9 - span / 2 - 48e-9), abs=1e-5)

    # a window before the first sample fails
    with pytest.raises(pll.BenchError):
        loop_bench.filter_nodes(waves, 1e-9, span)


# check the lock figures on a synthetic locked loop: C1 falling, reference path 30 ps slower
def test_loop_lock_detail():
    from benches import loop as loop_bench
    period, vdd = 10e-9, 1.8
    time = np.arange(0, 30 * period, 2e-12)

    def clock(delay, high=period / 2, edge=60e-12):
        phase = np.mod(time - delay + edge / 2, period)
        return vdd * (np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1))

    waves = {"time": time, "zero": 0.93 - 3.9e3 * time,
             "ref": clock(1e-9, edge=100e-12), "xpll.xpfd.ref_clk": clock(1e-9 + 89e-12, edge=30e-12),
             "div": clock(1e-9 - 37e-12), "xpll.xpfd.div_clk": clock(1e-9 - 37e-12 + 59e-12, edge=30e-12),
             "up": clock(1.2e-9, high=300e-12, edge=40e-12), "dn": clock(1.2e-9, high=340e-12, edge=40e-12)}
    slope, skew, up, dn = loop_bench.lock_detail(waves, vdd, 10 * period)
    print(f"slope {slope:.4g} V/s, skew {skew * 1e12:.2f} ps, UP {up * 1e12:.1f} ps, DN {dn * 1e12:.1f} ps")
    assert slope == pytest.approx(-3.9e3, rel=1e-3)
    assert skew == pytest.approx(30e-12, abs=0.2e-12)
    assert up == pytest.approx(300e-12, abs=1e-12)
    assert dn == pytest.approx(340e-12, abs=1e-12)

    # a loop run without the detector's pins fails
    del waves["xpll.xpfd.div_clk"]
    with pytest.raises(KeyError):
        loop_bench.lock_detail(waves, vdd, 10 * period)
    with pytest.raises(pll.BenchError):
        loop_bench.lock_detail({"time": time, "zero": waves["zero"]}, vdd, 40 * period)


# check the held oscillator's drift, with and without the part that vtune moves
def test_loop_frequency_drift():
    from benches import loop as loop_bench
    from model import timestep
    time = np.arange(0, 100e-9, 2e-12)
    curve = timestep.oscillator_curve([0.4, 0.85, 1.3], [3.10e9, 3.20e9, 3.30e9])
    slope = 0.2e9 / 0.9
    for drift, vtune_rate in ((5e12, 0.0), (-12e12, 0.0), (5e12, -0.1e6)):
        vtune = 0.85 + vtune_rate * time
        frequency = 3.2e9 + drift * time + slope * vtune_rate * time
        phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
        waves = {"time": time, "clk_p": np.sin(phase), "clk_n": -np.sin(phase), "vtune": vtune}
        total, own = loop_bench.frequency_drift(waves, curve, 20e-9, 100e-9)
        print(f"drift {drift / 1e12:+.0f} MHz/us, vtune {vtune_rate / 1e6:+.2f} V/us: "
              f"total {total / 1e12:+.2f}, own {own / 1e12:+.2f} MHz/us")
        assert own == pytest.approx(drift, rel=0.05)
        assert total == pytest.approx(drift + slope * vtune_rate, rel=0.05)

    # a window too short for three frequency readings fails
    with pytest.raises(pll.BenchError):
        loop_bench.frequency_drift(waves, curve, 20e-9, 45e-9)


# check the loop oscillator's offset from the bench's curve, read while the pump holds
def test_loop_probe_offset():
    from benches import loop as loop_bench
    from model import timestep
    time = np.arange(0, 60e-9, 2e-12)
    curve = timestep.oscillator_curve([0.4, 0.85, 1.3], [3.10e9, 3.19e9, 3.28e9])
    for frequency, vtune in ((3.2030e9, 0.8305), (3.1800e9, 0.9000)):
        waves = {"time": time, "clk_p": np.sin(2 * np.pi * frequency * time), "clk_n": -np.sin(2 * np.pi * frequency * time),
                 "vtune": np.full(time.size, vtune)}
        measured, held, offset = loop_bench.probe_offset(waves, curve, 20e-9, 60e-9)
        print(f"{frequency / 1e9:.4f} GHz at {vtune} V: offset {offset / 1e6:.3f} MHz")
        assert measured == pytest.approx(frequency, rel=1e-6)
        assert held == pytest.approx(vtune)
        assert offset == pytest.approx(frequency - float(curve(vtune)), abs=5e3)
    moved = loop_bench.measured_curve({"curve_vtune": [0.4, 0.85, 1.3], "curve_f": [3.10e9, 3.19e9, 3.28e9]}, 4e6)
    assert float(moved(0.85)) == pytest.approx(3.194e9)

    # a window with no samples fails
    with pytest.raises(pll.BenchError):
        loop_bench.probe_offset(waves, curve, 70e-9, 80e-9)


# check the preset run takes the pump's bias from the bias block
def test_preset_deck_feeds_the_pump_from_the_bias_block():
    preset = pll.pump_filter_deck("h.spice", "n.spice", "preset", 8, True, "")
    idle = pll.pump_filter_deck("h.spice", "n.spice", "filter", 8, False, "")
    bias_lines = [line.split() for line in preset.splitlines() if line.startswith("xbias ")]
    assert len(bias_lines) == 1 and bias_lines[0][-1] == "bias"
    ports = next(line.split()[2:] for line in (pll.ROOT / "circuits/bias.sp").read_text().splitlines()
                 if line.startswith(".subckt bias "))
    assert len(bias_lines[0]) == len(ports) + 2
    assert bias_lines[0][1 + ports.index("ib_cp")] == "ib"
    assert "ibias vdda ib 20u" not in preset
    assert "ven en 0 {vdd}" in preset
    assert "vpreset preset 0 {vdd}" in preset
    assert "ibias vdda ib 20u" in idle
    assert "xbias" not in idle
    assert "vpreset preset 0 {0}" in idle


def test_preset_level_read_from_the_log(tmp_path, monkeypatch):
    def fake(text):
        def run(folder, name, deck):
            log = tmp_path / f"{name}.log"
            log.write_text(text)
            return log
        return run

    monkeypatch.setattr(pll, "run_ngspice", fake("Note: op\npreset_v = 9.475e-01\n"))
    assert pll.measure_preset("h", "n", tmp_path, 8) == pytest.approx(0.9475)
    for text in ("Note: op\n", "preset_v = garbled\n", "preset_v = 0.9\npreset_v = 0.8\n", "preset_v = 1.5\n"):
        monkeypatch.setattr(pll, "run_ngspice", fake(text))
        with pytest.raises(pll.BenchError):
            pll.measure_preset("h", "n", tmp_path, 8)


# every band that the search can end on
def test_ladder_estimate_keeps_measured_bands_and_fills_the_rest():
    known = {4: 3.0e9, 8: 3.1e9, 12: 3.2e9}
    estimate = pll.ladder_estimate(known)
    assert sorted(estimate) == list(range(16))
    assert all(estimate[band] == known[band] for band in known)
    assert estimate[6] == pytest.approx(3.05e9)
    assert estimate[0] == pytest.approx(2.9e9) and estimate[15] == pytest.approx(3.275e9)


def test_outcome_spans_cover_both_reads_and_refuse_unmeasured_bands():
    centres = {band: 100e6 / 8 * (250.0 + 2.5 * band) for band in range(16)}
    spans = pll.outcome_spans(centres, references=(100e6,))
    # band 3 counts 257.5 and band 2 255.0
    assert set(spans) == {2, 3}
    partial = {band: value for band, value in centres.items() if band != 3}
    with pytest.raises(pll.BenchError):
        pll.outcome_spans(partial, references=(100e6,))


def test_band_curves_scale_the_nearest_measured_band():
    vtune = list(np.linspace(0.4, 1.3, 9))
    measured = {6: {"vtune_v": vtune, "f_hz": [3.0e9 + 0.2e9 * (v - 0.85) for v in vtune]}}
    curves = pll.band_curves({6: 3.0e9, 7: 3.03e9}, measured)
    assert float(curves[6](0.85)) == pytest.approx(3.0e9)
    assert float(curves[7](0.85)) == pytest.approx(3.03e9)
    assert float(curves[7].derivative(0.85)) == pytest.approx(0.2e9 * 1.01)


def test_worst_outcomes_and_the_bands_near_them():
    points = [{"band": 1, "bandwidth": 1.0e6, "margin": 60.0}, {"band": 2, "bandwidth": 1.04e6, "margin": 59.0},
              {"band": 3, "bandwidth": 2.0e6, "margin": 58.0}, {"band": 4, "bandwidth": 3.9e6, "margin": 54.0},
              {"band": 5, "bandwidth": 3.0e6, "margin": 54.4}]
    worst = pll.worst_points(points)
    assert worst["bw_min"]["band"] == 1 and worst["bw_max"]["band"] == 4 and worst["pm_min"]["band"] == 4
    assert pll.near_worst_bands(points) == {1, 2, 4, 5}
