# Band search, lock point and trim of the loop bench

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


def test_search_keeps_a_band_up_to_257_counts():
    centres = ladder()
    target = 3.2e9

    # band 8 reads 257 counts just below 1 + 2/256 of the target, 258 above it
    centres[8] = target * (1 + 1.99 / 256)
    assert pll.search_band(centres, target) == 8
    centres[8] = target * (1 + 2.01 / 256)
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


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(pll.BenchError):
        pll.environment()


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
    values = {"r1": 7.1e3, "c1": 50e-12, "c2": 1.4e-12, "r3": 1.2e3, "c3": 0.25e-12, "rs": 180e3, "cs": 2.2e-12}
    fitted = pll.fit_filter(*ac_data(values))
    for name, value in values.items():
        print(f"{name} {fitted[name]:.4g} against {value:.4g}")
        assert fitted[name] == pytest.approx(value, rel=1e-3)


def test_filter_fit_names_the_larger_branch_r1():
    values = {"r1": 180e3, "c1": 2.2e-12, "c2": 1.4e-12, "r3": 1.2e3, "c3": 0.25e-12, "rs": 7.1e3, "cs": 50e-12}
    fitted = pll.fit_filter(*ac_data(values))
    assert fitted["r1"] == pytest.approx(7.1e3, rel=1e-3)
    assert fitted["c1"] == pytest.approx(50e-12, rel=1e-3)
    assert fitted["rs"] == pytest.approx(180e3, rel=1e-3)
    assert fitted["cs"] == pytest.approx(2.2e-12, rel=1e-3)


def test_filter_fit_rejects_bad_data():
    values = {"r1": 6.2e3, "c1": 56e-12, "c2": 1.0e-12, "r3": 1e3, "c3": 0.2e-12, "rs": 200e3, "cs": 2e-12}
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


# check the loop run's operating point is judged from its log
def test_loop_operating_point_check(tmp_path):
    from benches import loop as loop_bench
    good = tmp_path / "good.log"
    good.write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    loop_bench.check_operating_point(good)
    for name, text in (("gmin.log", "Note: Starting dynamic gmin stepping\nNote: Transient op finished successfully\n"),
                       ("source.log", "Note: Starting source stepping\nNote: Transient op finished successfully\n"),
                       ("none.log", "Note: Transient op started\n"),
                       ("empty.log", "")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(pll.BenchError):
            loop_bench.check_operating_point(path)
    with pytest.raises(OSError):
        loop_bench.check_operating_point(tmp_path / "missing.log")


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
