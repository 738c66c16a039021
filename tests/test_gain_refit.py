# Refit script's readers

import numpy as np
import pytest

from benches import loop
from benches.dev import gain_refit


def write_run(folder, name, nodes, points=50):
    """Deck and wrdata file of a run that saved nodes, each node's values its index plus time."""
    (folder / f"{name}.sp").write_text(f"* test deck\n.control\ntran 1n 1u\nwrdata {name}.txt {' '.join(nodes)}\n.endc\n")
    time = np.linspace(0, 1e-6, points)
    columns = []
    for index, _ in enumerate(nodes):
        columns += [time, index + time * 1e6]
    np.savetxt(folder / f"{name}.txt", np.column_stack(columns))


def test_waves_follow_the_deck_order(tmp_path):
    # another branch may save more nodes, and in another order
    nodes = ["v(extra)"] + loop.LOOP_NODES[::-1]
    write_run(tmp_path, "loop", nodes)
    waves = gain_refit.read_run_waves(tmp_path, "loop")
    for short, node in zip(loop.LOOP_VECTORS, loop.LOOP_NODES):
        assert waves[short][0] == pytest.approx(nodes.index(node))
    assert waves["time"][-1] == pytest.approx(1e-6)


def test_waves_missing_a_node_or_garbled_fail(tmp_path):
    write_run(tmp_path, "loop", loop.LOOP_NODES[:-1])
    with pytest.raises(ValueError):
        gain_refit.read_run_waves(tmp_path, "loop")
    write_run(tmp_path, "loop", loop.LOOP_NODES)
    text = (tmp_path / "loop.txt").read_text().splitlines()
    text[7] = text[7].replace(text[7].split()[3], "nan", 1)
    (tmp_path / "loop.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        gain_refit.read_run_waves(tmp_path, "loop")
    (tmp_path / "loop.sp").write_text("* no wrdata\n")
    with pytest.raises(ValueError):
        gain_refit.read_run_waves(tmp_path, "loop")
    with pytest.raises(ValueError):
        gain_refit.read_run_waves(tmp_path, "missing")


def test_trajectory_and_header_readers(tmp_path):
    times = 17e-9 + 1e-8 * np.arange(30)
    np.savetxt(tmp_path / "trajectory.txt", np.column_stack([times, 3e-10 * np.exp(-np.arange(30) / 8)]))
    read_times, read_errors = gain_refit.read_trajectory(tmp_path / "trajectory.txt")
    assert read_times[3] == times[3] and read_errors[0] == pytest.approx(3e-10, abs=1e-15)
    np.savetxt(tmp_path / "short.txt", np.column_stack([times[:5], times[:5]]))
    with pytest.raises(ValueError):
        gain_refit.read_trajectory(tmp_path / "short.txt")
    with pytest.raises(ValueError):
        gain_refit.read_trajectory(tmp_path / "none.txt")

    (tmp_path / "header.spice").write_text("* ss\n.param vdd=1.71\n")
    assert gain_refit.corner(tmp_path / "header.spice") == "ss"
    assert gain_refit.supply(tmp_path / "header.spice") == pytest.approx(1.71)
    (tmp_path / "header.spice").write_text("* nokit\n.param vdd=1.71\n.param vdd=1.8\n")
    with pytest.raises(ValueError):
        gain_refit.corner(tmp_path / "header.spice")
    with pytest.raises(ValueError):
        gain_refit.supply(tmp_path / "header.spice")
