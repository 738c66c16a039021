# Loop bench's pump charge gains

import pytest

from benches import loop, pump

ICP = 600e-6
CARRIER = (2.1e-3, 0.7)


def fake_charges(up_gain, down_gain, offset_ps, calls):
    """Stand-in for the charge runs with a pump of known gains either side of its offset.

    Within 40 ps of the offset the charge follows one line, so the offset read from the sweep
    about zero error is exact.
    """
    def run_charges(header, netlist, folder, vtune, code, errors_ps, name, **options):
        calls.append((name, vtune, code, list(errors_ps), options.get("carrier")))
        charges = {}
        for error in errors_ps:
            beyond = error - offset_ps
            gain = (up_gain + down_gain) / 2 if abs(beyond) <= 40 else up_gain if beyond > 0 else down_gain
            charges[float(error)] = gain * ICP * beyond * 1e-12
        return charges, None
    return run_charges


@pytest.mark.parametrize("up_gain, down_gain, offset_ps", [(1.0, 0.88, 7.5), (0.9, 1.05, -4.0)])
def test_gains_and_offset_come_back(tmp_path, monkeypatch, up_gain, down_gain, offset_ps):
    calls = []
    monkeypatch.setattr(pump, "run_charges", fake_charges(up_gain, down_gain, offset_ps, calls))
    monkeypatch.setattr(pump, "measure_carrier", lambda *args: CARRIER)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    up, down, offset = loop.charge_gains(header, netlist, tmp_path, 12, 0.81, 6, ICP, 1.8)
    print(f"made {up_gain}, {down_gain}, {offset_ps} ps; read {up:.4f}, {down:.4f}, {offset * 1e12:.3f} ps; "
          f"runs {[call[0] for call in calls]}")
    assert (up, down) == pytest.approx((up_gain, down_gain), abs=0.002)
    assert offset * 1e12 == pytest.approx(offset_ps, abs=0.01)
    assert all(call[1] == 0.81 and call[2] == 6 and call[4] == CARRIER for call in calls)
    assert calls[-1][3][1] > calls[-1][3][0] > calls[-1][3][2]


def test_missing_charge_fails(tmp_path, monkeypatch):
    def short_run(header, netlist, folder, vtune, code, errors_ps, name, **options):
        return {float(errors_ps[0]): 1e-15}, None
    monkeypatch.setattr(pump, "run_charges", short_run)
    monkeypatch.setattr(pump, "measure_carrier", lambda *args: CARRIER)
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(ValueError):
        loop.charge_gains(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 12, 0.81, 6, ICP, 1.8)
