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


def charge_log(path, errors, charge_of):
    path.write_text("".join(f"charge {number} {error:.4f} {charge_of(error):.6E}\n"
                            for number, error in enumerate(errors)))


def test_logged_gains_read_back(tmp_path):
    icp, offset = 450e-6, 3.0

    def charge_of(error):
        beyond = error - offset
        gain = 0.95 if abs(beyond) <= 40 else 0.96 if beyond > 0 else 0.93
        return gain * icp * beyond * 1e-12

    assert gain_refit.logged_gains(tmp_path, icp) is None
    charge_log(tmp_path / "sweep.log", (-25.0, 0.0, 25.0), charge_of)
    charge_log(tmp_path / "gain.log", (offset, offset + 100, offset - 100), charge_of)
    up, down, read_offset = gain_refit.logged_gains(tmp_path, icp)
    print(f"read UP {up:.4f}, DN {down:.4f}, offset {read_offset * 1e12:.3f} ps")
    assert (up, down) == pytest.approx((0.96, 0.93), abs=1e-4)
    assert read_offset == pytest.approx(3e-12, abs=1e-15)

    # a garbled charge line fails
    (tmp_path / "gain.log").write_text((tmp_path / "gain.log").read_text().replace("E-14", "E-1x", 1))
    with pytest.raises(RuntimeError):
        gain_refit.logged_gains(tmp_path, icp)


def test_loop_parts_read_charge_gain_and_slope():
    # filter nodes held together, charge steps of 0.8 Icp times each cycle's error less 4 ps, and an
    # oscillator of 250 MHz/V against a model curve of 300 MHz/V
    from model import loop as linear, timestep
    params = linear.LoopParameters(icp=450e-6, kvco=300e6, r1=5e3, c1=50e-12, c2=1.4e-12, r3=800, c3=0.2e-12,
                                   cvt=0.7e-12, rs=30e3, cs=2e-12)
    total = params.c1 + params.c2 + params.c3_total + params.cs
    times = 17e-9 + 10e-9 * np.arange(40)
    errors = 250e-12 * np.exp(-np.arange(40) / 6) * np.cos(np.arange(40) / 3)
    time = np.arange(0, times[-1] + 10e-9, 5e-12)
    steps = 0.8 * params.icp * (errors - 4e-12) / total
    vtune = 0.75 + np.array([steps[:index].sum() for index in np.searchsorted(times, time, side="right")])
    phase = np.concatenate([[0.0], np.cumsum((3.2e9 + 250e6 * (vtune[:-1] - 0.75)) * np.diff(time))])
    div = 0.9 - 0.9 * np.cos(2 * np.pi * phase / 32)
    ref = np.where(np.mod(time - 17e-9, 10e-9) < 5e-9, 1.8, 0.0)
    waves = {"time": time, "pump": vtune, "zero": vtune, "vtune": vtune, "sense": vtune, "div": div, "ref": ref}
    curve = timestep.oscillator_curve([0.4, 0.75, 1.1], [3.2e9 - 0.35 * 300e6, 3.2e9, 3.2e9 + 0.35 * 300e6])
    parts = gain_refit.loop_parts(waves, params, curve, times, errors, 1.8)
    print(parts)
    assert parts["charge_gain"] == pytest.approx(0.8, rel=0.01)
    assert parts["charge_offset_ps"] == pytest.approx(4.0, abs=0.2)
    assert parts["kvco_mhz_v"] == pytest.approx(250, rel=0.02)
    assert parts["model_kvco_mhz_v"] == pytest.approx(300, rel=0.01)
    assert parts["first_gains"] == pytest.approx([0.8 * (1 - 4e-12 / error) for error in errors[:4]], rel=1e-6)
