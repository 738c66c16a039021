# Cold lock bench code tests

import math

import pytest

from benches import lock_times
from model import plant

VTUNE = [0.4 + 0.1 * k for k in range(10)]
CENTRES = {band: 2.9e9 * 1.0125 ** band for band in range(16)}
PARAMS = dict(icp=1.0, kvco=-150e6, r1=6.2e3, c1=56e-12, c2=1.3e-12, r3=8e3, c3=0.4e-12, cvt=0.3e-12,
              rs=200e3, cs=2e-12, n=32, fref=100e6, sampling_delay=True)
ROW = {"fref": 100e6, "params": PARAMS, "icp": 600e-6, "trim": 8, "kvco": -150e6}
RESULT = {"band": 8, "searches_cold": 1, "cold_lock_s": 13.1e-6, "cold_run_s": 15e-6, "relock_step_s": 0.9e-6,
          "step_run_s": 3e-6, "relock_dropout_s": 1.6e-6, "dropout_run_s": 4e-6, "searches_after": 0,
          "hold_raised": True}


def curve(band):
    return {"vtune_v": VTUNE, "f_hz": [CENTRES[band] * (1 - 0.05 * (v - 0.85)) for v in VTUNE]}


def test_plant_data_reads_back():
    data = lock_times.plant_data(CENTRES, 0.85, {8: curve(8)}, ROW)
    ladder, params, pump, window = plant.plant_from(data, "corner")
    print(f"pump unit {pump.unit * 1e6:.1f} uA, polarity {pump.polarity}")
    assert pump.unit == pytest.approx(400e-6)
    assert pump.current(8) == pytest.approx(600e-6)
    assert pump.polarity == -1.0
    assert ladder.centres[12] == pytest.approx(CENTRES[12], rel=1e-12)
    assert float(ladder.curve(8)(0.85)) == pytest.approx(CENTRES[8], rel=1e-9)
    assert params.rs == pytest.approx(200e3) and params.cvt == pytest.approx(0.3e-12, abs=1e-18)
    assert window == pytest.approx(0.5e-9, abs=1e-15)
    with pytest.raises(plant.MissingCurve):
        ladder.curve(9)


@pytest.mark.parametrize("offset", [-24.4e-12, 6.6e-12])
def test_static_offset_reaches_the_plant(monkeypatch, tmp_path, offset):
    data = lock_times.plant_data(CENTRES, 0.85, {8: curve(8)}, ROW, offset)
    _, _, pump, _ = plant.plant_from(data, "corner")
    assert pump.offset == pytest.approx(offset, abs=1e-18)
    seen = []
    monkeypatch.setattr(lock_times, "run_logic", lambda folder, data: seen.append(data["loop"]["pump_offset"]) or RESULT)
    lock_times.lock_bench("h", "n", tmp_path, [ROW], CENTRES, 0.85, {8: curve(8)}, offset)
    print(f"plant offset {seen[0] * 1e12:+.1f} ps")
    assert seen == [pytest.approx(offset, abs=1e-18)]
    assert plant.plant_from(lock_times.plant_data(CENTRES, 0.85, {8: curve(8)}, ROW), "corner")[2].offset == 0.0


def test_missing_band_is_measured_then_run_again(monkeypatch, tmp_path, capsys):
    runs, measured = [], []

    def run_logic(folder, data):
        runs.append(sorted(data["oscillator"]["curves"]))
        return {"missing_band": 9} if len(runs) == 1 else {**RESULT, "band": 9}

    def tuning_curves(header, netlist, folder, bands, jobs=1):
        measured.append(list(bands))
        return {band: curve(band) for band in bands}

    monkeypatch.setattr(lock_times, "run_logic", run_logic)
    monkeypatch.setattr(lock_times.osc, "tuning_curves", tuning_curves)
    lock_times.lock_bench("h", "n", tmp_path, [ROW], CENTRES, 0.85, {8: curve(8)})
    printed = capsys.readouterr().out
    print(printed)
    assert runs == [["8"], ["8", "9"]] and measured == [[9]]
    assert "cold_lock_us = 13.1\n" in printed
    assert "relock_step_us = 0.9\n" in printed
    assert "relock_dropout_us = 1.6\n" in printed
    assert "relock_searches = 0\n" in printed


def test_unsettled_run_gives_its_length(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(lock_times, "run_logic", lambda folder, data: {**RESULT, "relock_dropout_s": math.inf})
    lock_times.lock_bench("h", "n", tmp_path, [ROW], CENTRES, 0.85, {8: curve(8)})
    printed = capsys.readouterr().out
    assert "relock_dropout_us = 4\n" in printed and "lower bound" in printed


def test_incomplete_result_fails(monkeypatch, tmp_path):
    broken = dict(RESULT)
    del broken["relock_step_s"]
    monkeypatch.setattr(lock_times, "run_logic", lambda folder, data: broken)
    with pytest.raises(lock_times.LockError, match="relock_step_s"):
        lock_times.lock_bench("h", "n", tmp_path, [ROW], CENTRES, 0.85, {8: curve(8)})


def test_no_row_at_the_reference_fails(tmp_path):
    with pytest.raises(lock_times.LockError, match="no model row"):
        lock_times.lock_bench("h", "n", tmp_path, [{**ROW, "fref": 97.5e6}], CENTRES, 0.85, {8: curve(8)})


def test_band_that_keeps_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lock_times, "run_logic", lambda folder, data: {"missing_band": 8})
    with pytest.raises(lock_times.LockError, match="has a curve"):
        lock_times.lock_bench("h", "n", tmp_path, [ROW], CENTRES, 0.85, {8: curve(8)})
