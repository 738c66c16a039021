# Crossing runs: summary reading, judging and worst cases

import math

import pytest

from benches import crossings
from benches.dev import bias_spread

ROWS = {
    "range_low": {"name": "range_low", "figure": "osc.fmin_ghz", "max": 3.12, "unit": "GHz"},
    "range_high": {"name": "range_high", "figure": "osc.fmax_ghz", "min": 3.28, "unit": "GHz"},
    "band_overlap": {"name": "band_overlap", "figure": "osc.overlap_codes", "min": 1},
    "core_phase": {"name": "core_phase", "figure": "osc.core_phase_deg", "max": 10, "stretch": True},
    "divider_margin": {"name": "divider_margin", "figure": "model.div_margin_pct", "min": 10, "unit": "%"},
    "spur": {"name": "spur", "figure": "pump.spur_dbc", "max": -42},
    "spur_mismatch": {"name": "spur_mismatch", "figure": "pump.spur_dbc", "max": -42, "samples": 6},
    "bias_current_low": {"name": "bias_current_low", "figure": "bias.bias_ib_min_ua", "min": 15, "unit": "uA"},
}


def run(f_ghz, vpeak=1.8, triode=0.3, ratio=0.76, phase=0.5, vct=0.2):
    return {"f_hz": f_ghz * 1e9, "vpeak_v": vpeak, "triode_share": triode, "tap_ratio": ratio,
            "phase_deg": phase, "vct_v": vct}


# read the summary line
def test_summary_line_is_read():
    text = ("crossings: running\n"
            "bias tt_rc_low: bias_ib_min_ua=22.3, bias_start_us=none, bias_off_na=1.1e-1\n"
            "row bias_current_low, met on the schematic\n")
    figures = crossings.parse_figures(text, "bias", "tt_rc_low")
    assert figures == {"bias_ib_min_ua": 22.3, "bias_start_us": None, "bias_off_na": pytest.approx(0.11)}


def test_summary_of_another_corner_is_not_taken():
    text = "bias ss_cold: bias_ib_min_ua=17.1\nbias ss: bias_ib_min_ua=17.4\n"
    assert crossings.parse_figures(text, "bias", "ss")["bias_ib_min_ua"] == 17.4
    assert crossings.parse_figures(text, "bias", "ss_cold")["bias_ib_min_ua"] == 17.1


@pytest.mark.parametrize("text", [
    "",
    "pfd ss_cold: the command of bench pfd exited with 1\n",
    "bias ss_cold: bias_ib_min_ua=seventeen\n",
    "bias ss_cold: bias_ib_min_ua\n",
    "bias ss_cold: the command of bench bias exited with 1: ngspice failed\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(text, "bias", "ss_cold")


# judge against the limits
def test_judge_on_both_sides():
    assert crossings.judge(17.0, low=15) == "pass"
    assert crossings.judge(14.9, low=15) == "miss"
    assert crossings.judge(24.9, high=25) == "pass"
    assert crossings.judge(25.1, high=25) == "miss"
    assert crossings.judge(0.9, low=0.8, high=1.25) == "pass"
    assert crossings.judge(1.3, low=0.8, high=1.25) == "miss"


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_judge_without_a_value(value):
    assert crossings.judge(value, low=15) == "not measured"


# divider margin over the oscillator
def test_divider_margin_known_answer_and_order():
    assert crossings.divider_margin(4.2, 3.5) == pytest.approx(20.0)
    assert crossings.divider_margin(3.5, 4.2) == pytest.approx(-16.6667, abs=1e-3)
    assert crossings.divider_margin(7.0, 3.5) == pytest.approx(100.0)


@pytest.mark.parametrize("pair", [(None, 3.5), (4.2, None), (4.2, 0.0)])
def test_divider_margin_without_figures(pair):
    assert crossings.divider_margin(*pair) is None


# rows that each bench answers
def test_band_ends_answer_the_oscillator_rows_they_run():
    names = {row["name"]: figure for row, figure in crossings.bench_rows(ROWS, "osc_ends")}
    assert names == {"range_low": "fmin_ghz", "range_high": "fmax_ghz", "core_phase": "core_phase_deg"}


def test_pump_leaves_the_mismatch_row_out_and_divider_takes_the_margin():
    assert [row["name"] for row, _ in crossings.bench_rows(ROWS, "pump_crossing")] == ["spur"]
    assert [(row["name"], figure) for row, figure in crossings.bench_rows(ROWS, "divider")] == \
        [("divider_margin", "div_margin_pct")]


def test_missing_row_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_rows([str(tmp_path / "nokit.limits.toml")])


# worst cases over the band-end runs
def test_end_figures_pick_the_worst_in_either_order():
    low = run(2.90, vpeak=1.70, triode=0.20, ratio=0.70, phase=-3.0, vct=0.18)
    high = run(3.49, vpeak=1.85, triode=0.34, ratio=0.80, phase=1.0, vct=0.21)
    for runs in ([low, high], [high, low]):
        figures = crossings.end_figures(runs)
        assert figures["fmin_ghz"] == pytest.approx(2.90)
        assert figures["fmax_ghz"] == pytest.approx(3.49)
        assert figures["vpeak_v"] == 1.85
        assert figures["triode_share_min"] == 0.20
        assert figures["tap_swing_ratio"] == 0.80
        assert figures["core_phase_deg"] == 3.0
        assert figures["vct_v"] == 0.18


def test_end_figures_refuse_nothing_or_nan():
    with pytest.raises(crossings.CrossingError):
        crossings.end_figures([])
    with pytest.raises(crossings.CrossingError):
        crossings.end_figures([run(math.nan)])


# table
def test_table_counts_unmeasured_rows_and_marks_stretch():
    results = {("osc_ends", "ss_cold"): {"fmin_ghz": 2.80, "fmax_ghz": None, "core_phase_deg": 0.6},
               ("pump_crossing", "ss_cold"): None}
    text, unmeasured = crossings.table(results, ROWS)
    assert unmeasured == 2
    assert "| range_low | fmin_ghz = 2.8 | at most 3.12 GHz | pass |" in text
    assert "| range_high | fmax_ghz = none | at least 3.28 GHz | not measured |" in text
    assert "pass, stretch" in text


# bias spread log
def test_bias_spread_reads_measures_and_failures():
    text = ("bias_ib_min_ua = 16.7\nbias_ib_max_ua = 23.4\n"
            "bias_start_us                failed\n")
    figures = bias_spread.read_measures(text)
    assert figures["bias_ib_min_ua"] == 16.7
    assert figures["bias_ib_max_ua"] == 23.4
    assert figures["bias_start_us"] is None
    assert figures["bias_off_na"] is None


# jobs setting
def test_jobs_setting_reads_the_environment(monkeypatch):
    monkeypatch.delenv("FOGEL_JOBS", raising=False)
    assert crossings.jobs_setting() == 2
    monkeypatch.setenv("FOGEL_JOBS", "1")
    assert crossings.jobs_setting() == 1


@pytest.mark.parametrize("text", ["two", "", "0", "-1"])
def test_jobs_setting_refuses_a_bad_count(monkeypatch, text):
    monkeypatch.setenv("FOGEL_JOBS", text)
    with pytest.raises(crossings.CrossingError):
        crossings.jobs_setting()
