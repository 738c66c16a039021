# Loop plant tests

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop, plant, timestep

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "logic_plant.toml"
FREF = 100e6
N = 32

# straight curve through 3.2 GHz at 0.85 V, 170 MHz/V
VTUNE = [0.0, 0.85, 1.8]
STRAIGHT = [3.2e9 + 170e6 * (v - 0.85) for v in VTUNE]
CENTRES = [3.2e9 * 1.0135 ** (band - 8) for band in range(16)]
FILTER = dict(r1=6.2e3, c1=56e-12, c2=1.3e-12, r3=8e3, c3=0.4e-12, cvt=0.3e-12)


def make_plant(unit=400e-6, start_phase=0.0, shared=(VTUNE, STRAIGHT), offset=0.0):
    ladder = plant.Ladder(preset=0.85, centres=CENTRES, shared=shared)
    params = loop.LoopParameters(icp=unit * (1 + 2 / 16), kvco=170e6, n=N, **FILTER)
    return plant.Plant(ladder, params, plant.Pump(unit=unit, offset=offset), start_phase=start_phase)


def run(model, band, preset, cycles, hold=False, trim=2, first_edge=True):
    """Reference edges every Tref from now (or from Tref on); returns the divided edges and the paired errors."""
    model.set_controls(plant.Controls(bias_en=True, osc_en=True, band=band, trim=trim, preset=preset, hold=hold))
    edges = []
    base = model.time
    pairs = len(model.pairs)
    if first_edge:
        model.reference_edge()
    for k in range(1, cycles + 1):
        while (edge := model.advance(base + k / FREF)) is not None:
            edges.append(edge)
        model.reference_edge()
    return np.array(edges), [error for _, error in model.pairs[pairs:]]


# oscillator and divider

@pytest.mark.parametrize("band", [3, 8, 12])
def test_preset_divides_the_band_frequency(band):
    edges, _ = run(make_plant(), band, preset=True, cycles=50)
    period = float(np.mean(np.diff(edges)))
    expected = N / CENTRES[band]
    print(f"band {band}: divided period {period * 1e9:.5f} ns against {expected * 1e9:.5f} ns")
    assert period == pytest.approx(expected, rel=1e-9, abs=1e-18)


def test_start_phase_places_the_first_edge():
    edges, _ = run(make_plant(start_phase=0.25), 8, preset=True, cycles=5)
    expected = 0.75 * N / CENTRES[8]
    print(f"first divided edge {edges[0] * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert edges[0] == pytest.approx(expected, rel=1e-9, abs=1e-18)


def test_shared_curve_is_scaled_to_each_band():
    model = make_plant()
    curve = model.ladder.curve(12)
    print(f"band 12 at 0.85 V: {float(curve(0.85)) / 1e9:.5f} GHz")
    assert float(curve(0.85)) == pytest.approx(CENTRES[12], rel=1e-12)
    assert float(curve(1.3)) - float(curve(0.4)) == pytest.approx(0.9 * 170e6 * CENTRES[12] / 3.2e9, rel=1e-9)


# closed loop against the time-stepped model

def step_errors(unit, error, cycles, offset=0.0):
    """Paired errors of the plant after a phase step from rest at the preset vtune."""
    # A lag pairs the divided edge with the reference edge at 0. A lead pairs it with the
    # edge at Tref, so the edge at 0 is left out.
    phase = 1 - error * FREF if error > 0 else -error * FREF
    model = make_plant(unit=unit, start_phase=phase, offset=offset)
    _, errors = run(model, 8, preset=False, cycles=cycles, first_edge=error > 0)
    return np.array(errors)


@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_phase_step_matches_the_time_stepped_model(error):
    cycles = 150
    params = loop.LoopParameters(icp=450e-6, kvco=170e6, n=N, fref=FREF, **FILTER)
    curve = make_plant().ladder.curve(8)
    reference = timestep.simulate(params, 0.85, error, duration=cycles / FREF, curve=curve)
    ours = step_errors(400e-6, error, cycles)
    count = min(ours.size, reference.errors.size)
    worst = np.max(np.abs(ours[:count] - reference.errors[:count])) / abs(error)
    print(f"{count} cycles, worst difference {100 * worst:.3f}% of the step")
    assert worst < 0.01


def test_doubled_pump_current_fails_the_comparison():
    error, cycles = 30e-12, 150
    params = loop.LoopParameters(icp=450e-6, kvco=170e6, n=N, fref=FREF, **FILTER)
    reference = timestep.simulate(params, 0.85, error, duration=cycles / FREF, curve=make_plant().ladder.curve(8))
    doubled = step_errors(800e-6, error, cycles)
    count = min(doubled.size, reference.errors.size)
    worst = np.max(np.abs(doubled[:count] - reference.errors[:count])) / error
    print(f"doubled Icp: worst difference {100 * worst:.1f}% of the step")
    assert worst > 0.05


# static offset of the detector and pump

@pytest.mark.parametrize("error, offset", [(30e-12, 25e-12), (30e-12, -25e-12), (-30e-12, 7e-12), (-30e-12, -40e-12)])
def test_offset_matches_the_time_stepped_model(error, offset):
    cycles = 300
    params = loop.LoopParameters(icp=450e-6, kvco=170e6, n=N, fref=FREF, **FILTER)
    curve = make_plant().ladder.curve(8)
    reference = timestep.simulate(params, 0.85, error, duration=cycles / FREF, curve=curve, offset=offset)
    ours = step_errors(400e-6, error, cycles, offset=offset)
    count = min(ours.size, reference.errors.size)
    worst = np.max(np.abs(ours[:count] - reference.errors[:count]))
    print(f"offset {offset * 1e12:+.0f} ps: last error {ours[-1] * 1e12:+.2f} ps, model {reference.errors[count - 1] * 1e12:+.2f} ps, "
          f"worst difference {worst * 1e12:.3f} ps")
    assert worst < 0.3e-12
    assert ours[-1] == pytest.approx(offset, abs=1e-12)


def test_offset_of_the_wrong_sign_misses_the_time_stepped_model():
    params = loop.LoopParameters(icp=450e-6, kvco=170e6, n=N, fref=FREF, **FILTER)
    reference = timestep.simulate(params, 0.85, 30e-12, duration=3e-6, curve=make_plant().ladder.curve(8), offset=25e-12)
    ours = step_errors(400e-6, 30e-12, 300, offset=-25e-12)
    print(f"last error {ours[-1] * 1e12:+.2f} ps against {reference.errors[-1] * 1e12:+.2f} ps")
    assert abs(ours[-1] - reference.errors[-1]) > 40e-12


def test_offset_reads_from_the_plant_file_and_is_bounded(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "logic_plant.toml"
    path.write_text(text.replace("pump_unit = 400e-6", "pump_unit = 400e-6\npump_offset = -38e-12"))
    _, _, pump, _ = plant.read_plant(path)
    assert pump.offset == pytest.approx(-38e-12, abs=1e-18)
    assert plant.read_plant(CASE)[2].offset == 0.0
    path.write_text(text.replace("pump_unit = 400e-6", "pump_unit = 400e-6\npump_offset = 0.3e-9"))
    with pytest.raises(plant.PlantError, match="static offset"):
        plant.read_plant(path)


def test_hold_stops_the_pump():
    # on hold the filter only shares its charge, as with no pump current at all
    model = make_plant(start_phase=0.9)
    run(model, 8, preset=False, cycles=1)
    start = model.state.copy()
    expected = model.filter.vtune(model.filter.advance(start, 0.0, 50 / FREF))
    run(model, 8, preset=False, cycles=50, hold=True)
    print(f"vtune {model.filter.vtune(start):.6f} V before hold, {model.vtune:.6f} V after 50 cycles, "
          f"{expected:.6f} V expected")
    assert model.vtune == pytest.approx(expected, abs=1e-9)
    run(model, 8, preset=False, cycles=50)
    assert abs(model.vtune - expected) > 1e-3


# lock window

@pytest.mark.parametrize("offset, early", [(0.3e-9, False), (-0.3e-9, False), (0.7e-9, True), (-0.7e-9, True)])
def test_early_sees_both_signs(offset, early):
    # band 8's preset frequency is exactly 32 times the reference, so the offset stays put
    phase = 1 - offset * FREF if offset > 0 else -offset * FREF
    model = make_plant(start_phase=phase)
    _, errors = run(model, 8, preset=True, cycles=10, first_edge=offset > 0)
    print(f"offset {offset * 1e9:+.1f} ns: paired error {errors[-1] * 1e9:+.3f} ns, early {model.early}")
    assert errors[-1] == pytest.approx(offset, abs=1e-12)
    assert model.early is early


def test_slipping_oscillator_sets_early():
    model = make_plant()
    model.open_loop(0.02, 0.0, FREF)
    _, errors = run(model, 8, preset=False, cycles=200)
    print(f"divided edges {model.divided_edges} in 200 reference cycles")
    assert model.divided_edges >= 203


# inputs

def test_case_ladder_reads_with_its_gain():
    ladder, params, pump, window = plant.read_plant(CASE)
    slope = float(ladder.curve(8).__call__(0.86) - ladder.curve(8)(0.84)) / 0.02
    kvco = slope * 3.2e9 / ladder.centres[8]
    print(f"case ladder: Kvco {kvco / 1e6:.1f} MHz/V at the preset vtune, window {window * 1e9:.2f} ns")
    assert kvco == pytest.approx(170e6, rel=0.03)
    assert pump.current(2) == pytest.approx(450e-6, rel=1e-9)
    assert params.c1 == pytest.approx(56e-12, abs=1e-18) and params.n == 32
    assert all(b > a for a, b in zip(ladder.centres, ladder.centres[1:]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(plant.PlantError, match="does not exist"):
        plant.read_plant(tmp_path / "nokit.toml")


@pytest.mark.parametrize("old, new, message", [
    ("c1 = 56e-12", "", "no c1"),
    ("c1 = 56e-12", 'c1 = "56p"', "must be a number"),
    ("pump_unit = 400e-6", "pump_unit = -400e-6", "must be positive"),
    ("preset_v = 0.85", "preset_v = 0.85 0.9", "logic_plant"),
])
def test_garbled_plant_fails(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "logic_plant.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(plant.PlantError, match=message):
        plant.read_plant(path)


def test_short_ladder_fails():
    with pytest.raises(plant.PlantError, match="16 band frequencies"):
        plant.Ladder(preset=0.85, centres=CENTRES[:15], shared=(VTUNE, STRAIGHT))


def test_band_without_curve_fails():
    ladder = plant.Ladder(preset=0.85, centres=CENTRES, curves={8: (VTUNE, STRAIGHT)})
    assert float(ladder.curve(8)(0.85)) == pytest.approx(3.2e9)
    with pytest.raises(plant.MissingCurve) as caught:
        ladder.curve(9)
    assert caught.value.band == 9


def test_stepping_back_fails():
    model = make_plant()
    run(model, 8, preset=True, cycles=3)
    with pytest.raises(plant.PlantError, match="step back"):
        model.advance(model.time - 1e-9)
    assert math.isfinite(model.vtune)


def test_preset_needs_no_curve_but_the_closed_loop_does(tmp_path):
    data = {"oscillator": {"preset_v": 0.85, "centres_ghz": [c / 1e9 for c in CENTRES],
                           "curves": {"8": {"vtune_v": VTUNE, "f_ghz": [f / 1e9 for f in STRAIGHT]}}},
            "loop": {"pump_unit": 400e-6, "kvco": 170e6, "n": 32, **FILTER}}
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    ladder, params, pump, _ = plant.read_plant(path)
    model = plant.Plant(ladder, params, pump)
    edges, _ = run(model, 11, preset=True, cycles=20)
    assert float(np.mean(np.diff(edges))) == pytest.approx(N / CENTRES[11], rel=1e-9, abs=1e-18)
    with pytest.raises(plant.MissingCurve):
        run(model, 11, preset=False, cycles=2)


def test_plant_without_any_curve_fails():
    data = {"oscillator": {"preset_v": 0.85, "centres_ghz": [c / 1e9 for c in CENTRES]},
            "loop": {"pump_unit": 400e-6, "kvco": 170e6, "n": 32, **FILTER}}
    with pytest.raises(plant.PlantError, match="no tuning curve"):
        plant.plant_from(data, "corner")
