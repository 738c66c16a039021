# Band search, lock point and trim of the loop bench

import numpy as np
import pytest

from benches import pll


def ladder(start=2.88e9, step=40e6):
    return {code: start + step * code for code in range(16)}


# check the search ends on the nearest centre
def test_search_picks_nearest_centre():
    centres = ladder()
    for code in range(16):
        assert pll.search_band(centres, centres[code] + 5e6) == code
        assert pll.search_band(centres, centres[code] - 5e6) == code


def test_search_rounds_at_half_step():
    centres = ladder()
    assert pll.search_band(centres, centres[7] + 0.6 * 40e6) == 8
    assert pll.search_band(centres, centres[7] + 0.4 * 40e6) == 7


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


# check the trim picks the nearest loop gain in either order
def test_trim_nearest_gain():
    currents = {code: 490e-6 * (1 + code / 16) for code in range(16)}
    assert pll.choose_trim(currents, 120e6) == 8
    assert pll.choose_trim(currents, -120e6) == 8
    assert pll.choose_trim(currents, 90e6) == 15
    low = pll.choose_trim(currents, 140e6)
    assert low < 8
    reversed_currents = dict(reversed(list(currents.items())))
    assert pll.choose_trim(reversed_currents, 140e6) == low


def test_figure_rejects_nan(capsys):
    with pytest.raises(pll.BenchError):
        pll.figure("x", float("nan"))
    pll.figure("bw_min_mhz", 2.5)
    assert capsys.readouterr().out.strip() == "bw_min_mhz = 2.5"


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(pll.BenchError):
        pll.environment()
