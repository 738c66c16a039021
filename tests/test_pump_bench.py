# Offset, gain, spur and search of the pump bench

import math

import numpy as np
import pytest

from benches import pump

FREF = 100e6
PERIOD = 1 / FREF


def line_charges(errors_ps, icp, offset_ps):
    return {float(e): icp * (e - offset_ps) * 1e-12 for e in errors_ps}


# check the zero-charge offset
@pytest.mark.parametrize("offset", [-7.5, 0.0, 3.2, 31.0])
def test_offset_of_a_straight_line(offset):
    charges = line_charges((-25, 0, 25), 525e-6, offset)
    assert pump.zero_charge_offset(charges) == pytest.approx(offset, abs=1e-9)


def test_offset_sign_follows_the_charge():
    # more UP charge at zero error means the divided edge must lead, a negative offset
    charges = {-25.0: -10e-15, 0.0: 3e-15, 25.0: 16e-15}
    assert pump.zero_charge_offset(charges) < 0
    charges = {-25.0: -16e-15, 0.0: -3e-15, 25.0: 10e-15}
    assert pump.zero_charge_offset(charges) > 0


def test_offset_refuses_a_falling_charge():
    with pytest.raises(ValueError):
        pump.zero_charge_offset({-25.0: 5e-15, 0.0: 0.0, 25.0: -5e-15})


def test_offset_refuses_missing_or_invalid_points():
    with pytest.raises(ValueError):
        pump.zero_charge_offset({0.0: 1e-15})
    with pytest.raises(ValueError):
        pump.zero_charge_offset({-25.0: float("nan"), 0.0: 0.0, 25.0: 1e-15})


# check the charge gain
def test_gain_of_an_ideal_pump_is_one():
    icp = 525e-6
    offset = 4.0
    errors = [offset] + [offset + e for e in pump.GAIN_PS]
    charges = line_charges(errors, icp, offset)
    for error in pump.GAIN_PS:
        assert pump.charge_gain(charges, offset, error, icp) == pytest.approx(1.0, rel=1e-9)


def test_gain_catches_a_doubled_icp():
    icp = 525e-6
    charges = line_charges([0.0, 100.0], icp, 0.0)
    assert pump.charge_gain(charges, 0.0, 100.0, 2 * icp) == pytest.approx(0.5)
    charges = line_charges([0.0, 100.0], 2 * icp, 0.0)
    assert pump.charge_gain(charges, 0.0, 100.0, icp) == pytest.approx(2.0)


def test_gain_is_taken_from_the_offset():
    # a charge of 1 fC left at the offset must not count as gain
    icp = 500e-6
    charges = {0.0: 1e-15, 20.0: 1e-15 + icp * 20e-12 * 0.9, -20.0: 1e-15 - icp * 20e-12 * 1.1}
    assert pump.charge_gain(charges, 0.0, 20.0, icp) == pytest.approx(0.9)
    assert pump.charge_gain(charges, 0.0, -20.0, icp) == pytest.approx(1.1)


def test_gain_refuses_an_unmeasured_error():
    charges = line_charges([0.0, 20.0], 500e-6, 0.0)
    with pytest.raises(ValueError):
        pump.charge_gain(charges, 0.0, 100.0, 500e-6)
    with pytest.raises(ValueError):
        pump.charge_gain(charges, 0.0, 20.0, 0.0)


# check the ripple harmonics and the spur
def sampled_cycle(amplitudes, drift=0.0, points=4000):
    time = np.linspace(0, 3 * PERIOD, points)
    wave = 0.85 + drift * time / PERIOD
    for n, amplitude in enumerate(amplitudes, start=1):
        wave = wave + amplitude * np.cos(2 * np.pi * n * FREF * time + 0.3 * n)
    return time, wave


def test_harmonics_of_a_known_ripple():
    time, wave = sampled_cycle([1e-4, 3e-5])
    cycle = pump.one_cycle(time, wave, 1.3 * PERIOD, PERIOD)
    amplitudes = pump.harmonics(cycle, count=3)
    assert amplitudes[0] == pytest.approx(1e-4, rel=1e-3)
    assert amplitudes[1] == pytest.approx(3e-5, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.0, abs=1e-7)


def test_drift_across_the_cycle_is_removed():
    time, wave = sampled_cycle([1e-4], drift=2e-3)
    amplitudes = pump.harmonics(pump.one_cycle(time, wave, 1.1 * PERIOD, PERIOD), count=1)
    assert amplitudes[0] == pytest.approx(1e-4, rel=2e-2)


def test_spur_of_a_known_ripple():
    # 100 uV at 100 MHz with 170 MHz/V is beta 1.7e-4, a sideband of -81.41 dBc
    spurs = pump.spur_dbc([1e-4, 1e-4], 170e6, FREF)
    assert spurs[0] == pytest.approx(20 * math.log10(170e6 * 1e-4 / (2 * FREF)), abs=1e-9)
    assert spurs[0] == pytest.approx(-81.41, abs=0.01)
    assert spurs[1] == pytest.approx(spurs[0] - 20 * math.log10(2), abs=1e-9)


def test_spur_follows_the_size_of_kvco_not_its_sign():
    assert pump.spur_dbc([1e-4], -170e6, FREF) == pump.spur_dbc([1e-4], 170e6, FREF)
    assert pump.spur_dbc([1e-4], 340e6, FREF)[0] == pytest.approx(pump.spur_dbc([1e-4], 170e6, FREF)[0] + 6.02, abs=0.01)


def test_spur_refuses_a_missing_kvco():
    with pytest.raises(ValueError):
        pump.spur_dbc([1e-4], 0.0, FREF)
    with pytest.raises(ValueError):
        pump.spur_dbc([1e-4], float("nan"), FREF)


def test_cycle_refuses_a_short_waveform():
    time, wave = sampled_cycle([1e-4])
    with pytest.raises(ValueError):
        pump.one_cycle(time, wave, 2.5 * PERIOD, PERIOD)


# check the band search and the lock point
def ladder(start=2.88e9, step=40e6):
    return {code: start + step * code for code in range(16)}


def test_search_ends_on_the_nearest_band():
    centres = ladder()
    for code in range(16):
        for shift in (-12e6, 12e6):
            found, tried = pump.search_band(centres.get, centres[code] + shift)
            assert found == code and found in tried

            # a fifth window only for 0000
            assert len(tried) == (5 if 0 in tried else 4)


def test_search_follows_the_logic_count():
    centres = ladder()
    target = 3.2e9

    # band 7 reads 253 counts, and band 8 258 or 259
    centres[7] = target * (1 - 2.5 / 256)
    centres[8] = target * (1 + 2.5 / 256)
    assert pump.search_band(centres.get, target)[0] == 8
    centres[8] = target * (1 + 3.5 / 256)
    assert pump.search_band(centres.get, target)[0] == 7


def test_lock_point_and_local_slope():
    # S-shaped curve: the local slope at lock, not the chord from the preset point
    curve = lambda v: 3.2e9 + 60e6 * np.tanh((np.asarray(v, dtype=float) - 0.85) / 0.35)
    target = float(curve(1.05))
    lock, kvco = pump.lock_point(lambda volts: [float(curve(v)) for v in volts], target, 0.84, float(curve(0.84)))
    slope = float(curve(1.05 + 1e-4) - curve(1.05 - 1e-4)) / 2e-4
    chord = float(curve(1.05) - curve(0.84)) / 0.21
    assert lock == pytest.approx(1.05, abs=5e-3)
    assert kvco == pytest.approx(slope, rel=0.02)
    assert abs(kvco / chord - 1) > 0.05


def test_lock_point_outside_the_window_fails():
    curve = lambda v: 3.0e9 + 100e6 * v
    with pytest.raises(ValueError):
        pump.lock_point(lambda volts: [curve(v) for v in volts], 3.2e9, 0.84, curve(0.84))


# check the log readers
def test_charges_read_back_in_order():
    text = "charge 0 -25.0000 -1.0e-14\nnoise\ncharge 1 0.0000 2.0e-15\ncharge 2 25.0000 1.5e-14\n"
    assert pump.read_charges(text, [-25.0, 0.0, 25.0]) == {-25.0: -1.0e-14, 0.0: 2.0e-15, 25.0: 1.5e-14}


@pytest.mark.parametrize("text", [
    "charge 0 -25.0000 -1.0e-14\ncharge 1 0.0000 2.0e-15\n",
    "charge 0 -25.0000 -1.0e-14\ncharge 1 0.0000 failed\ncharge 2 25.0000 1e-15\n",
    "charge 0 -25.0000 -1.0e-14\ncharge 1 5.0000 2.0e-15\ncharge 2 25.0000 1e-15\n",
    "",
])
def test_charges_refuse_missing_or_garbled_lines(text):
    with pytest.raises(RuntimeError):
        pump.read_charges(text, [-25.0, 0.0, 25.0])


def test_currents_read_with_their_signs():
    text = "current 8 up 5.2e-4\ncurrent 8 dn -5.1e-4\n"
    entry = pump.read_currents(text, [8])[8]
    assert entry["up"] == pytest.approx(5.2e-4)
    assert entry["dn"] == pytest.approx(5.1e-4)
    assert entry["icp"] == pytest.approx(5.15e-4)


@pytest.mark.parametrize("text", [
    "current 8 up 5.2e-4\n",
    "current 8 up -5.2e-4\ncurrent 8 dn -5.1e-4\n",
    "current 8 up 5.2e-4\ncurrent 8 dn oops\n",
])
def test_currents_refuse_missing_or_garbled_lines(text):
    with pytest.raises(RuntimeError):
        pump.read_currents(text, [8])


def test_mismatch_picks_the_worst_in_both_orders():
    entry = {"up": {0.4: 500e-6, 1.3: 490e-6}, "dn": {0.4: 505e-6, 1.3: 500e-6}}
    assert pump.mismatch_pct(entry) == pytest.approx(100 * 10 / 495)
    entry = {"up": {0.4: 500e-6, 1.3: 500e-6}, "dn": {0.4: 490e-6, 1.3: 505e-6}}
    assert pump.mismatch_pct(entry) == pytest.approx(100 * 10 / 495)



# check the idle current into vtune
def result_log(idle_out):
    lines = []
    for state, current in (("up", 4.6e-4), ("dn", -4.5e-4), ("idle", idle_out), ("both", 1e-6)):
        for volt in (0.4, 0.85):
            lines.append(f"result {state} {volt} {current} -1.1e-3")
    return "Note: op\n" + "\n".join(lines) + "\n"


def test_results_read_with_their_signs():
    output, supply = pump.read_results(result_log(-2.33e-9), (0.4, 0.85))
    assert output["idle"][0.85] == pytest.approx(-2.33e-9, abs=1e-13)
    assert output["dn"][0.4] == pytest.approx(-4.5e-4)
    assert supply["idle"][0.85] == pytest.approx(-1.1e-3)


@pytest.mark.parametrize("text", [
    "",
    result_log(1e-9).replace("result idle 0.85 1e-09 -1.1e-3\n", ""),
    result_log(1e-9).replace("1e-09", "nan"),
    result_log(1e-9).replace("result idle 0.85 1e-09", "result idle 0.85 oops"),
    result_log(1e-9).replace("result idle 0.85 1e-09 -1.1e-3", "result idle 0.85 1e-09"),
    result_log(1e-9) + "result idle 0.85 2e-9 -1.1e-3\n",
])
def test_results_refuse_missing_garbled_or_repeated_lines(text):
    with pytest.raises(RuntimeError):
        pump.read_results(text, (0.4, 0.85))


def test_idle_current_from_a_log_keeps_its_sign():
    output, _ = pump.read_results(result_log(-2.33e-9), (0.4, 0.85))
    assert pump.idle_current({8: {"idle": output["idle"]}}) == pytest.approx(-2.33e-9, abs=1e-13)
    output, _ = pump.read_results(result_log(11.7e-9), (0.4, 0.85))
    assert pump.idle_current({8: {"idle": output["idle"]}}) == pytest.approx(11.7e-9, abs=1e-13)


def test_idle_current_picks_the_largest_in_both_orders():
    results = {0: {"idle": {0.85: 4e-9}}, 8: {"idle": {0.85: -9e-9}}, 15: {"idle": {0.85: 1e-12}}}
    assert pump.idle_current(results) == pytest.approx(-9e-9, abs=1e-13)
    results = {0: {"idle": {0.85: -4e-9}}, 8: {"idle": {0.85: 9e-9}}, 15: {"idle": {0.85: 1e-12}}}
    assert pump.idle_current(results) == pytest.approx(9e-9, abs=1e-13)


def test_idle_current_is_read_at_its_own_vtune():
    results = {8: {"idle": {0.4: 50e-9, 0.85: 3e-9, 1.3: -70e-9}}}
    assert pump.idle_current(results, 0.85) == pytest.approx(3e-9, abs=1e-13)


@pytest.mark.parametrize("results", [{}, {8: {"idle": {0.4: 1e-9}}}, {8: {"idle": {0.85: math.nan}}}, {8: {}}])
def test_idle_current_refuses_a_missing_figure(results):
    with pytest.raises(ValueError):
        pump.idle_current(results)

# check the cycle plan of the charge decks
def test_cycle_plan_settles_before_each_measured_cycle():
    plan, measured = pump.cycle_plan([-25.0, 0.0, 25.0], settle=3, lead=20)
    assert len(plan) == 20 + 3 * 4
    assert measured == [(-25.0, 23), (0.0, 27), (25.0, 31)]
    for error, cycle in measured:
        assert plan[cycle] == error
        assert plan[cycle - 3:cycle] == [error] * 3


def test_deck_measures_each_cycle_across_its_reference_edge():
    text, measured = pump.charge_deck("header.spice", "cells.spice", 0.85, 9, [0.0, 100.0], vdd=1.8)
    assert "vtrim0 t0 0 {vdd}" in text and "vtrim3 t3 0 {vdd}" in text and "vtrim1 t1 0 0" in text
    for number, (error, cycle) in enumerate(measured):
        edge = pump.START_NS + cycle * pump.PERIOD_NS
        line = next(line for line in text.splitlines() if line.startswith(f"meas tran q{number} "))
        begin = float(line.split("from=")[1].split("n")[0])
        end = float(line.split("to=")[1].split("n")[0])
        assert begin < edge < end
        assert end - begin == pytest.approx(pump.PERIOD_NS)
    late = [line for line in text.splitlines() if line.startswith("+ ") and "{vdd}" in line]
    rise = float(late[measured[1][1]].split()[1].rstrip("n"))
    assert rise == pytest.approx(pump.START_NS + measured[1][1] * pump.PERIOD_NS + 0.1)


# check the preset run feeds the pump from the bias block and reads one level
def test_preset_run_uses_the_bias_block(tmp_path, monkeypatch):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    decks = []

    def fake(text):
        def run(folder, name, deck):
            decks.append(deck)
            return text
        return run

    monkeypatch.setattr(pump, "_run_log", fake("Note: op\npreset 0.8926\n"))
    assert pump.preset_vtune(header, netlist, tmp_path / "run") == pytest.approx(0.8926)
    lines = decks[0].splitlines()
    assert any(line.startswith("xbias ") and line.split()[10] == "ib" for line in lines)
    assert not any(line.startswith("ibias ") for line in lines)
    for text in ("Note: op\n", "preset\n", "preset 0.9\npreset 0.8\n", "preset 1.7\n"):
        monkeypatch.setattr(pump, "_run_log", fake(text))
        with pytest.raises((RuntimeError, ValueError)):
            pump.preset_vtune(header, netlist, tmp_path / "run")


# mismatch samples are told apart by the header's title line
@pytest.mark.parametrize("title, sample", [("* tt sample 3", True), ("* tt", False), ("* ss", False),
                                           ("* tt sample", False)])
def test_mismatch_sample_from_the_title(tmp_path, title, sample):
    (tmp_path / "header.spice").write_text(f"{title}\n.param MC_MM_SWITCH=1\n")
    assert pump.mismatch_sample(tmp_path / "header.spice") is sample


def test_mismatch_sample_needs_a_title(tmp_path):
    (tmp_path / "header.spice").write_text(".param MC_MM_SWITCH=1\n")
    with pytest.raises(RuntimeError):
        pump.mismatch_sample(tmp_path / "header.spice")
