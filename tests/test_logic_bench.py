# Logic bench code tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import harness  # noqa: E402
import logic_bench  # noqa: E402
import logic_tb  # noqa: E402
from model import plant  # noqa: E402


def edges(reference, count):
    return [reference.next_edge() for _ in range(count)]


# reference source

def test_reference_edges_follow_the_frequency():
    times = edges(harness.Reference(100e6, 0.4), 4)
    print(f"edges {[round(t * 1e9, 3) for t in times]} ns")
    assert times == pytest.approx([0.0, 10e-9, 20e-9, 30e-9], abs=1e-18)


def test_reference_step_changes_the_period():
    times = edges(harness.Reference(100e6, 0.4, steps=[(15e-9, 50e6)]), 5)
    assert times == pytest.approx([0.0, 10e-9, 20e-9, 40e-9, 60e-9], abs=1e-18)


def test_dropout_resumes_at_its_phase():
    times = edges(harness.Reference(100e6, 0.4, dropouts=[(25e-9, 2e-6, 0.25)]), 5)
    print(f"edges {[round(t * 1e9, 3) for t in times]} ns")
    assert times == pytest.approx([0.0, 10e-9, 20e-9, 2025e-9 + 2.5e-9, 2035e-9 + 2.5e-9], abs=1e-15)


def test_reference_refuses_no_frequency():
    with pytest.raises(ValueError):
        harness.Reference(0.0, 0.4)


# controls vector of the bench top

def test_unpack_reads_every_field():
    word = 1 | 0 << 1 | 0b1011 << 2 | 0b0110 << 6 | 1 << 10 | 0 << 11 | 1 << 12 | 0 << 13 | 1 << 14 | 1 << 15 \
        | 0 << 16 | 1029 << 17
    state = harness.unpack(word)
    print(state)
    assert state == {"bias_en": True, "osc_en": False, "band": 11, "trim": 6, "preset": True, "hold": False,
                     "lock": True, "busy": False, "flag": True, "valid": True, "last": False, "count": 1029}
    assert harness.unpack(1 << 1 | 1 << 11 | 1 << 13 | 1 << 16)["hold"] is True


# settling time from paired errors

def test_settle_time_finds_the_last_large_error():
    pairs = [(0.0, 50e-12), (1e-8, -30e-12), (2e-8, 10e-12), (3e-8, -25e-12), (4e-8, 5e-12), (5e-8, 1e-12)]
    assert harness.settle_time(pairs, 20e-12) == pytest.approx(4e-8)
    assert harness.settle_time(pairs, 60e-12) == pytest.approx(0.0)
    assert harness.settle_time(pairs, 20e-12, after=4e-8) == pytest.approx(4e-8)


def test_settle_time_never_settled():
    assert math.isinf(harness.settle_time([(0.0, 1e-12), (1e-8, 30e-12)], 20e-12))
    assert math.isinf(harness.settle_time([], 20e-12))


# search rule of the checks

def test_nearest_rule_on_known_counts():
    # 0111 fails at 258, so 0110 at 256 stays
    trials, code = logic_tb.ideal_search([263, 249, 256, 258, 0])
    assert trials == [8, 4, 6, 7] and code == 6

    # 257 keeps a trial bit, so 0111 ends the search itself
    trials, code = logic_tb.ideal_search([263, 249, 257, 257, 0])
    assert trials == [8, 4, 6, 7] and code == 7

    # 1000, counted first, against 0111
    assert logic_tb.ideal_search([263, 249, 253, 255, 0])[1] == 7
    assert logic_tb.ideal_search([258, 249, 252, 253, 0])[1] == 8
    assert logic_tb.ideal_search([258, 249, 252, 254, 0])[1] == 7

    # every trial fails: 0000 with its fifth count against 0001
    trials, code = logic_tb.ideal_search([298, 282, 275, 270, 267])
    assert trials == [8, 4, 2, 1, 0] and code == 0
    assert logic_tb.ideal_search([298, 282, 275, 258, 253])[1] == 1
    assert logic_tb.ideal_search([298, 282, 275, 259, 254])[1] == 0

    # 0001 at 257 is kept and needs no fifth count
    trials, code = logic_tb.ideal_search([298, 282, 275, 257, 0])
    assert trials == [8, 4, 2, 1] and code == 1


def test_placed_bands_count_exactly_at_the_case_reference():
    ladder, params, _, _ = plant.read_plant(ROOT / "tests" / "cases" / "logic_plant.toml")
    case = {"reference_mhz": 109.0, "preset_counts": {"14": 254, "15": 257}}
    placed = logic_tb.place_bands(ladder, params.n, case)
    counts = logic_tb.band_counts(placed, params.n, 109e6)
    print(f"bands 13 to 15 at {counts[13]:.3f}, {counts[14]:.6f} and {counts[15]:.6f} counts")
    assert counts[14] == pytest.approx(254, abs=1e-9) and counts[15] == pytest.approx(257, abs=1e-9)
    assert placed.centres[:14] == ladder.centres[:14]
    assert logic_tb.place_bands(ladder, params.n, {"reference_mhz": 100.0}) is ladder


@pytest.mark.parametrize("counts", [{"16": 254}, {"-1": 254}, {"x": 254}, {"3": 254.5}, {"3": 0}, {"3": True},
                                    [254, 257]])
def test_garbled_placed_counts_are_refused(counts):
    with pytest.raises(ValueError):
        logic_tb.preset_counts({"preset_counts": counts})


def test_band_bound_is_half_the_larger_step_and_one_count():
    # steps of 1%, and 3.02% from band 5 to band 6
    centres = [3.0e9 * 1.01 ** band * (1.02 if band >= 6 else 1) for band in range(16)]
    count = 1 / 256
    assert logic_tb.band_bound(centres, 5) == pytest.approx(0.0302 / 2 + count, rel=1e-9)
    assert logic_tb.band_bound(centres, 6) == pytest.approx((1 - 1 / 1.0302) / 2 + count, rel=1e-9)
    assert logic_tb.band_bound(centres, 7) == pytest.approx(0.01 / 2 + count, rel=1e-9)
    assert logic_tb.band_bound(centres, 0) == pytest.approx(0.01 / 2 + count, rel=1e-9)
    assert logic_tb.band_bound(centres, 15) == pytest.approx((1 - 1 / 1.01) / 2 + count, rel=1e-9)
