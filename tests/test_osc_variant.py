# Oscillator variant runner tests

import numpy as np
import pytest

from benches.dev import osc_variant

F0 = 3.2e9


def taps(cycles=8, points=4000, vct=0.2):
    """Ideal inverse class-D taps: half sines of peak pi*Vct, each resting at 0 V for half a period."""
    t = np.linspace(0.0, cycles / F0, points)
    wave = np.pi * vct * np.sin(2 * np.pi * F0 * t)
    return t, np.maximum(wave, 0.0), np.maximum(-wave, 0.0)


# common mode of the taps

def test_common_mode_of_half_sines():
    t, positive, negative = taps()
    ptp = osc_variant.common_mode_ptp(t, positive, negative, 0.0)
    print(f"common mode {ptp:.4f} V")
    assert ptp == pytest.approx(np.pi * 0.2 / 2, rel=0.01)


def test_common_mode_of_sines_is_flat():
    t = np.linspace(0.0, 8 / F0, 4000)
    wave = 0.15 * np.sin(2 * np.pi * F0 * t)
    assert osc_variant.common_mode_ptp(t, 0.2 + wave, 0.2 - wave, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_common_mode_starts_at_start():
    t, positive, negative = taps()
    positive[t < 2 / F0] += 1.0
    assert osc_variant.common_mode_ptp(t, positive, negative, 2.5 / F0) == pytest.approx(np.pi * 0.1, rel=0.01)


def test_common_mode_rejects_bad_input():
    t, positive, negative = taps()
    with pytest.raises(ValueError):
        osc_variant.common_mode_ptp(t, positive[:-1], negative, 0.0)
    positive[10] = np.nan
    with pytest.raises(ValueError):
        osc_variant.common_mode_ptp(t, positive, negative, 0.0)
    with pytest.raises(ValueError):
        osc_variant.common_mode_ptp(t, negative, negative, 2 * t[-1])


# impedance table

LOG = """Index   frequency       ztap            zct
0	1.0000000000e+09	7.2323223041e+00	7.5601203092e+00
1	2.0000000000e+09	3.9030131942e+00	4.7694435194e+00
"""


def test_impedance_table_reads_columns():
    table = osc_variant.read_impedance(LOG, 2)
    print(table)
    assert table[0, 0] == 1e9 and table[1, 0] == 2e9
    assert table[0, 1] == pytest.approx(7.232, abs=1e-3)
    assert table[1, 2] == pytest.approx(4.769, abs=1e-3)


def test_impedance_table_rejects_missing_and_garbled_rows():
    with pytest.raises(ValueError):
        osc_variant.read_impedance(LOG, 3)
    with pytest.raises(ValueError):
        osc_variant.read_impedance(LOG.replace("3.9030131942e+00", "nan"), 2)
    with pytest.raises(ValueError):
        osc_variant.read_impedance(LOG.replace("3.9030131942e+00", "3.9O3e+00"), 2)
    with pytest.raises(ValueError):
        osc_variant.read_impedance("", 12)


# deck edits

def test_edit_replaces_one_line_and_fails_without_it():
    deck = "title\nikick 0 x1.a_p pwl(0 0 0.2n 0 0.25n 5m 0.3n 0)\n.end\n"
    edited = osc_variant.edit(deck, osc_variant.KICK, "iacp 0 x1.ta_p dc 0 ac 0.5")
    assert "ikick" not in edited and "iacp" in edited
    with pytest.raises(SystemExit):
        osc_variant.edit(edited, osc_variant.KICK, "x")
    with pytest.raises(SystemExit):
        osc_variant.edit(deck + deck, osc_variant.KICK, "x")


# ripple on vtune

def test_vtune_ripple_of_second_harmonic_on_a_drift():
    t = np.linspace(0.0, 8 / F0, 4001)
    vtune = 0.69 + 2e6 * t + 0.02 * np.cos(2 * np.pi * 2 * F0 * t)
    mean, ripple = osc_variant.vtune_ripple(t, vtune, 0.0)
    print(f"mean {mean:.5f} V, ripple {ripple * 1e3:.2f} mVpp")
    assert ripple == pytest.approx(0.04, rel=0.01)
    assert mean == pytest.approx(0.69 + 2e6 * 4 / F0, abs=1e-5)


def test_vtune_ripple_starts_at_start():
    t = np.linspace(0.0, 8 / F0, 4001)
    vtune = 0.69 + 0.01 * np.sin(2 * np.pi * 2 * F0 * t)
    vtune[t < 2 / F0] += 0.5

    # allow 10%, because a linear fit over 11 cycles of a sine takes up some of it as slope
    assert osc_variant.vtune_ripple(t, vtune, 2.5 / F0)[1] == pytest.approx(0.02, rel=0.1)


def test_vtune_ripple_rejects_bad_input():
    t = np.linspace(0.0, 8 / F0, 100)
    with pytest.raises(ValueError):
        osc_variant.vtune_ripple(t, np.full(99, 0.7), 0.0)
    with pytest.raises(ValueError):
        osc_variant.vtune_ripple(t, np.full(100, np.nan), 0.0)
    with pytest.raises(ValueError):
        osc_variant.vtune_ripple(t, np.full(100, 0.7), 1.0)
