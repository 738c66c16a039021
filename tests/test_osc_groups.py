# Varactor group runner tests

import numpy as np
import pytest

from benches.dev import osc_groups

POINTS = np.round(np.arange(0.4, 1.31, 0.05), 2)


# spread of Kvco over the lock span

def test_ratio_of_a_bell_over_the_span():
    slopes = 200e6 * np.exp(-((POINTS - 0.8) / 0.25) ** 2)
    ratio = osc_groups.span_ratio(POINTS, slopes)
    print(f"ratio {ratio:.4f}")
    # largest at 0.8 V, least at 1.05 V, the end furthest from the peak
    assert ratio == pytest.approx(np.exp(1.0), rel=1e-6)


def test_ratio_ignores_points_outside_the_span():
    slopes = np.full(POINTS.size, 100e6)
    slopes[POINTS < 0.65] = 1e6
    slopes[POINTS > 1.1] = 1e9
    assert osc_groups.span_ratio(POINTS, slopes) == pytest.approx(1.0, abs=1e-12)


def test_ratio_takes_the_span_ends():
    slopes = np.full(POINTS.size, 100e6)
    slopes[POINTS == 0.7] = 50e6
    slopes[POINTS == 1.05] = 300e6
    assert osc_groups.span_ratio(POINTS, slopes) == pytest.approx(6.0, rel=1e-9)


def test_ratio_is_the_same_for_either_order_of_the_extremes():
    a = osc_groups.span_ratio(POINTS, np.interp(POINTS, [0.7, 1.05], [100e6, 250e6]))
    b = osc_groups.span_ratio(POINTS, np.interp(POINTS, [0.7, 1.05], [250e6, 100e6]))
    print(f"rising {a:.4f}, falling {b:.4f}")
    assert a == pytest.approx(2.5, rel=1e-9)
    assert b == pytest.approx(2.5, rel=1e-9)


def test_ratio_rejects_bad_input():
    slopes = np.full(POINTS.size, 100e6)
    with pytest.raises(ValueError):
        osc_groups.span_ratio(POINTS, slopes[:-1])
    with pytest.raises(ValueError):
        osc_groups.span_ratio(POINTS[POINTS < 0.9], slopes[POINTS < 0.9])
    with pytest.raises(ValueError):
        osc_groups.span_ratio(POINTS[POINTS > 0.75], slopes[POINTS > 0.75])
    negative = slopes.copy()
    negative[POINTS == 0.9] = -1e6
    with pytest.raises(ValueError):
        osc_groups.span_ratio(POINTS, negative)
    garbled = slopes.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        osc_groups.span_ratio(POINTS, garbled)


# variant netlists

NETLIST = """* cells
.subckt osc_core a b
r1 a b 1k
.ends osc_core
.subckt osc_reg a b
r2 a b 2k
.ends osc_reg
"""


def test_replace_takes_the_variant_and_keeps_the_rest():
    variant = "* variant\n.subckt osc_core a b\nr1 a b 5k\nr3 a b 7k\n.ends osc_core\n"
    text = osc_groups.replace_subckt(NETLIST, "osc_core", variant)
    print(text)
    assert "r1 a b 5k" in text and "r3 a b 7k" in text
    assert "r1 a b 1k" not in text
    assert "r2 a b 2k" in text
    assert text.count(".subckt") == 2


def test_replace_fails_without_a_single_definition():
    variant = ".subckt osc_core a b\nr1 a b 5k\n.ends osc_core\n"
    with pytest.raises(ValueError):
        osc_groups.replace_subckt(NETLIST, "osc_tap", variant)
    with pytest.raises(ValueError):
        osc_groups.replace_subckt(NETLIST + NETLIST, "osc_core", variant)
    with pytest.raises(ValueError):
        osc_groups.replace_subckt(NETLIST, "osc_core", "* no subcircuit here\n")


def test_netlist_writes_the_variant(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    variant = tmp_path / "reg.sp"
    variant.write_text(".subckt osc_reg a b\nr2 a b 9k\n.ends osc_reg\n")
    folder = tmp_path / "run"
    folder.mkdir()
    path = osc_groups.netlist(folder, cells, {"osc_reg": variant})
    assert path.read_text().count("r2 a b 9k") == 1
    assert "r1 a b 1k" in path.read_text()
    with pytest.raises(FileNotFoundError):
        osc_groups.netlist(folder, tmp_path / "missing.spice", {})
