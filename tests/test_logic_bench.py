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

def test_keep_rule_on_known_counts():
    # counts of trials 1000, 0100, 0110, 0111 (100 MHz on the case ladder at 97.5 MHz)
    trials, code = logic_tb.ideal_search([263, 249, 256, 258, 0])
    assert trials == [8, 4, 6, 7] and code == 6
    trials, code = logic_tb.ideal_search([263, 249, 257, 257, 0])
    assert code == 7
    trials, code = logic_tb.ideal_search([298, 282, 275, 270, 267])
    assert trials == [8, 4, 2, 1, 0] and code == 0


@pytest.mark.parametrize("code, step", [(0b1000, 0), (0b0100, 1), (0b1110, 2), (0b0111, 3), (0b1111, 3), (0, 4)])
def test_own_step_is_the_lowest_one_bit(code, step):
    assert logic_tb.own_step(code) == step


def test_band_counts_scale_with_the_reference():
    ladder, params, _, _ = plant.read_plant(ROOT / "tests" / "cases" / "logic_plant.toml")
    counts = logic_tb.band_counts(ladder, params.n, 100e6)
    print(f"band 8 counts {counts[8]:.2f} at 100 MHz")
    assert counts[8] == pytest.approx(256 * 3.2056e9 / 3.2e9)
    assert logic_tb.band_counts(ladder, params.n, 200e6)[8] == pytest.approx(counts[8] / 2)


# figures

def result(kind, failures=0, **extra):
    checks = [{"check": "a", "passed": True}] + [{"check": "b", "passed": False}] * failures
    return {"case": "c", "phase": 0.0, "kind": kind, "failures": failures, "checks": checks, **extra}


def test_figures_count_each_kind():
    results = [
        result("search", outside_flagged=True),
        result("search", 1, outside_flagged=False),
        result("monitor", flagged_expected=True, monitor_ok=True),
        result("monitor", 2, flagged_expected=True, monitor_ok=False),
        result("monitor", 1, flagged_expected=False, monitor_ok=False),
        result("monitor", flagged_expected=False, monitor_ok=True),
    ]
    values = logic_bench.figures(results)
    print(values)
    assert values == {"failures": 4, "cases": 6, "monitor_missed": 1, "monitor_false": 1, "outside_flagged": 1}


def test_figures_refuse_no_results_and_garbled_ones():
    with pytest.raises(ValueError):
        logic_bench.figures([])
    with pytest.raises(ValueError, match="does not match"):
        logic_bench.figures([{**result("search", 1), "failures": 0}])
    with pytest.raises(KeyError):
        logic_bench.figures([{"case": "c"}])


def test_reset_count_needs_exactly_one_line():
    assert logic_bench.reset_count("reset test: 3 samples\nreset_unknowns = 7\n") == 7
    with pytest.raises(RuntimeError):
        logic_bench.reset_count("reset test: 3 samples\n")
    with pytest.raises(RuntimeError):
        logic_bench.reset_count("reset_unknowns = 0\nreset_unknowns = 2\n")


# reference duty

def test_high_time_follows_the_duty_and_the_frequency():
    reference = harness.Reference(100e6, 0.3, steps=[(15e-9, 50e6)])
    print(f"high {reference.high_time(0.0) * 1e9:.3f} ns, after the step {reference.high_time(20e-9) * 1e9:.3f} ns")
    assert reference.high_time(0.0) == pytest.approx(3e-9, abs=1e-15)
    assert reference.high_time(20e-9) == pytest.approx(6e-9, abs=1e-15)
    assert harness.Reference(100e6, 0.7).high_time(0.0) == pytest.approx(7e-9, abs=1e-15)


@pytest.mark.parametrize("duty", [0, 1, 0.0, 1.0, -0.3, 1.5, None, True, "0.5", float("nan")])
def test_garbled_duty_is_refused(duty):
    with pytest.raises(ValueError):
        harness.check_duty(duty)
    with pytest.raises(ValueError):
        harness.Reference(100e6, duty)


def test_reference_needs_a_duty():
    with pytest.raises(TypeError):
        harness.Reference(100e6)


def test_pulse_needs_a_whole_picosecond_high_and_low():
    harness.check_pulse(0.0, 3e-9, 10e-9)
    with pytest.raises(ValueError):
        harness.check_pulse(0.0, 0.3e-12, 10e-9)
    with pytest.raises(ValueError):
        harness.check_pulse(0.0, 10e-9 - 0.2e-12, 10e-9)


# case files

GOOD_CASE = 'kind = "registers"\nreference_mhz = 100.0\nreference_duty = 0.3\nstart_phases = [0.1]\n'


def cases_from(tmp_path, monkeypatch, text):
    (tmp_path / "case.toml").write_text(text)
    monkeypatch.setenv("LOGIC_CASES", str(tmp_path))
    monkeypatch.delenv("LOGIC_ONLY", raising=False)
    return logic_tb.load_cases()


def test_case_loads_with_its_duty_and_the_default_order(tmp_path, monkeypatch):
    cases = cases_from(tmp_path, monkeypatch, GOOD_CASE)
    assert len(cases) == 1 and cases[0]["reference_duty"] == 0.3 and cases[0]["coincident"] == ["apart"]
    cases = cases_from(tmp_path, monkeypatch, GOOD_CASE + 'coincident = ["reference_first", "divided_first"]\n')
    assert cases[0]["coincident"] == ["reference_first", "divided_first"]


@pytest.mark.parametrize("line", ["reference_duty = 0", "reference_duty = 1", "reference_duty = -0.4",
                                  'reference_duty = "half"', "reference_duty = true", ""])
def test_case_with_a_garbled_or_missing_duty_is_refused(tmp_path, monkeypatch, line):
    text = GOOD_CASE.replace("reference_duty = 0.3\n", line + "\n")
    with pytest.raises(ValueError, match="reference_duty|duty"):
        cases_from(tmp_path, monkeypatch, text)


@pytest.mark.parametrize("line", ['coincident = ["sideways"]', 'coincident = "together"', "coincident = []"])
def test_case_with_a_garbled_order_is_refused(tmp_path, monkeypatch, line):
    with pytest.raises(ValueError, match="coincident|order"):
        cases_from(tmp_path, monkeypatch, GOOD_CASE + line + "\n")


def test_every_order_is_known():
    for order in ("apart", "together", "reference_first", "divided_first", "mixed"):
        assert harness.check_order(order) == order
    with pytest.raises(ValueError):
        harness.check_order("Together")


# coincident edges

def test_release_edge_is_the_third_divided_edge_after_the_return():
    deliveries = [(0.0, ("divided",), False), (3e-9, ("divided",), False), (7e-9, ("rising",), False),
                  (12e-9, ("falling",), False), (13e-9, ("divided",), False), (23e-9, ("divided",), False),
                  (33e-9, ("divided",), False), (43e-9, ("divided",), False)]
    assert logic_tb.release_edge(deliveries, 5e-9) == pytest.approx(33e-9, abs=1e-15)
    assert logic_tb.release_edge(deliveries[:6], 5e-9) is None
    assert logic_tb.release_edge(deliveries, 8e-9) is None


@pytest.mark.parametrize("kinds, together, expected", [
    (("rising", "divided"), False, 25e-9),
    (("divided", "rising"), False, 35e-9),
    (("rising", "divided"), True, 35e-9),
])
def test_coincident_divided_edge_samples_the_return_only_after_it(kinds, together, expected):
    deliveries = [(0.0, ("divided",), False), (5e-9, kinds, together), (8e-9, ("falling",), False)] + \
        [(5e-9 + 10e-9 * k, ("divided",), False) for k in (1, 2, 3)]
    release = logic_tb.release_edge(deliveries, 1e-9)
    print(f"{kinds}, together {together}: release at {release * 1e9:.1f} ns")
    assert release == pytest.approx(expected, abs=1e-15)


def test_counts_agree_exactly_only_where_the_case_asks():
    assert logic_tb.counts_agree(1023, 1024.0, {}, 1.0)
    assert not logic_tb.counts_agree(1022, 1024.0, {}, 1.0)
    assert not logic_tb.counts_agree(1023, 1024.0, {"exact_counts": True}, 1.0)
    assert not logic_tb.counts_agree(1025, 1024.0, {"exact_counts": True}, 1.0)
    assert logic_tb.counts_agree(1024, 1024.0, {"exact_counts": True}, 1.0)


def test_plant_finds_a_divided_edge_without_moving():
    ladder, params, pump, window = plant.read_plant(ROOT / "tests" / "cases" / "logic_plant.toml")
    model = plant.Plant(ladder, params, pump, window=window, start_phase=0.0)
    assert not model.edge_within(1e-6)
    model.open_loop(0.0, 0.0, 100e6)
    model.set_controls(plant.Controls(bias_en=True, osc_en=True, band=8, trim=8, preset=False))
    assert not model.edge_within(9.99e-9)
    assert model.edge_within(10.01e-9)
    assert model.time == 0.0 and model.left == 32
    assert model.advance(10.01e-9) == pytest.approx(10e-9, abs=1e-15)
