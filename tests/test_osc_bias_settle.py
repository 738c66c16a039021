# Gate bias settling script tests

import numpy as np
import pytest

from benches.dev import osc_bias_settle as settle

TAU = 2e-6


def ramp(points=3001, stop=6e-6, final=0.8):
    """A level that starts at 0 V at enable and settles exponentially to final."""
    t = np.linspace(0.0, stop, points)
    level = np.where(t < settle.ENABLE_AT, 0.0, final * (1 - np.exp(-(t - settle.ENABLE_AT) / TAU)))
    return t, level, np.full_like(t, final)


def test_errors_follow_the_exponential():
    t, level, reference = ramp()
    errors = settle.settle_errors(t, level, reference, (1e-6, 2e-6))
    print(f"errors {errors}")
    assert errors == pytest.approx([-0.8 * np.exp(-0.5), -0.8 * np.exp(-1.0)], rel=1e-3)


def test_errors_carry_their_sign():
    t, level, reference = ramp()
    above = settle.settle_errors(t, 1.6 - level, reference, (1e-6,))[0]
    below = settle.settle_errors(t, level, reference, (1e-6,))[0]
    assert above > 0 > below
    assert above == pytest.approx(-below, rel=1e-3)


def test_errors_count_from_enable():
    t, level, reference = ramp()
    early = settle.settle_errors(t, level, reference, (0.5e-6,))[0]
    late = settle.settle_errors(t, level, reference, (0.5e-6,), enable_at=0.0)[0]
    assert late < early < 0


def test_errors_reject_bad_input():
    t, level, reference = ramp()
    with pytest.raises(ValueError):
        settle.settle_errors(t, level[:-1], reference, (1e-6,))
    with pytest.raises(ValueError):
        settle.settle_errors(t, level, reference, (10e-6,))
    with pytest.raises(ValueError):
        settle.settle_errors(t, level, reference, ())
    level[5] = np.nan
    with pytest.raises(ValueError):
        settle.settle_errors(t, level, reference, (1e-6,))


def test_read_settle_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        settle.read_settle(tmp_path / "settle.txt")
    (tmp_path / "settle.txt").write_text("0 0.1 0 0.2\nnot a number\n")
    with pytest.raises(ValueError):
        settle.read_settle(tmp_path / "settle.txt")
    (tmp_path / "settle.txt").write_text("\n".join("0 1 0 2 0 3 0 4" for _ in range(3)))
    with pytest.raises(ValueError):
        settle.read_settle(tmp_path / "settle.txt")


def test_read_settle_reads_columns(tmp_path):
    rows = [f"{k * 1e-9} 0.8 {k * 1e-9} 0.7 {k * 1e-9} 0.6 {k * 1e-9} 0.5" for k in range(20)]
    (tmp_path / "settle.txt").write_text("\n".join(rows))
    data = settle.read_settle(tmp_path / "settle.txt")
    assert data["vg"][0] == 0.8 and data["vgf"][0] == 0.7 and data["gap"][0] == 0.6 and data["gbp"][0] == 0.5


def edges_at(frequency, start=0.0, stop=400e-9):
    return np.arange(start, stop, 1 / frequency)


def test_frequency_after_reads_each_window():
    slow = edges_at(3.0e9, 0.0, 200e-9)
    fast = slow[-1] + np.arange(1, 600) / 3.2e9
    edges = np.concatenate([slow, fast])
    values = settle.frequency_after(edges, (150e-9, 350e-9), enable_at=10e-9)
    print(f"frequencies {values}")
    assert values[0] == pytest.approx(3.0e9, rel=1e-9)
    assert values[1] == pytest.approx(3.2e9, rel=1e-9)


def test_frequency_after_counts_from_enable():
    edges = np.concatenate([edges_at(3.0e9, 0.0, 100e-9), 100e-9 + np.arange(1, 1000) / 3.3e9])
    early = settle.frequency_after(edges, (100e-9,), enable_at=0.0)[0]
    late = settle.frequency_after(edges, (100e-9,), enable_at=50e-9)[0]
    assert early == pytest.approx(3.0e9, rel=1e-9)
    assert late == pytest.approx(3.3e9, rel=1e-9)


def test_frequency_after_rejects_bad_edges():
    with pytest.raises(ValueError):
        settle.frequency_after(edges_at(3e9, 0.0, 100e-9), (300e-9,), enable_at=0.0)
    with pytest.raises(ValueError):
        settle.frequency_after(edges_at(3e9)[::-1], (100e-9,), enable_at=0.0)
    with pytest.raises(ValueError):
        settle.frequency_after([1e-9, float("nan"), 3e-9], (2e-9,), enable_at=0.0)


def test_settled_by_finds_the_last_miss():
    times = np.array([80e-9, 160e-9, 240e-9, 320e-9])
    assert settle.settled_by(times, [2e-3, -1e-3, 4e-4, -3e-4], 5e-4) == pytest.approx(240e-9)
    assert settle.settled_by(times, [-2e-3, 1e-3, -4e-4, 3e-4], 5e-4) == pytest.approx(240e-9)
    assert settle.settled_by(times, [1e-4, 1e-4, 1e-4, 1e-4], 5e-4) == pytest.approx(80e-9)
    assert settle.settled_by(times, [1e-4, 1e-4, 1e-4, 6e-4], 5e-4) is None


def test_settled_by_rejects_bad_input():
    with pytest.raises(ValueError):
        settle.settled_by([1e-9, 2e-9], [1e-4], 5e-4)
    with pytest.raises(ValueError):
        settle.settled_by([], [], 5e-4)


def test_window_mean_of_a_sine_is_its_offset():
    t = np.linspace(0.0, 100e-9, 20001)
    level = 0.8 + 0.3 * np.sin(2 * np.pi * 3.2e9 * t)
    mean = settle.window_mean(t, level, 80e-9, window=10e-9)
    print(f"mean {mean}")
    assert mean == pytest.approx(0.8, abs=2e-3)


def test_window_mean_reads_the_window_before_stop():
    t = np.linspace(0.0, 100e-9, 1001)
    level = np.where(t < 50e-9, 0.2, 0.9)
    assert settle.window_mean(t, level, 45e-9, window=10e-9) == pytest.approx(0.2)
    assert settle.window_mean(t, level, 70e-9, window=10e-9) == pytest.approx(0.9)


def test_window_mean_rejects_bad_input():
    t = np.linspace(0.0, 100e-9, 1001)
    with pytest.raises(ValueError):
        settle.window_mean(t, np.ones(1000), 50e-9)
    with pytest.raises(ValueError):
        settle.window_mean(t, np.ones(1001), 5e-9, window=10e-9)
    with pytest.raises(ValueError):
        settle.window_mean(t, np.ones(1001), 150e-9)
