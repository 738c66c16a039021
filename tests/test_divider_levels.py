# Varactor bias dividers in the loop's rest state

import pytest

from benches import loop
from benches.pll import BenchError

CORE = loop.CORE

NETLIST = """* cells
.subckt osc_core vdda vss a_p a_n
xrta vdda vba vss sky130_fd_pr__res_high_po w=0.35 l=218
xroa vba ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280
xrtb vdda vbb vss sky130_fd_pr__res_high_po w=0.35 l=218
xrob vbb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280
.ends osc_core
"""


def rest_state():
    return {"xpll.xosc.vba": 1.00, "xpll.xosc.vbb": 0.98, "xpll.xosc.ct_a": 0.19, "xpll.xosc.ct_b": 0.19,
            CORE + "ga_p": 1.00, CORE + "ga_n": 1.001, CORE + "xrap.rb": 0.999, CORE + "gb_p": 0.98,
            CORE + "gb_n": 0.98, CORE + "xrbn.rb": 0.981, CORE + "vg": 0.8, CORE + "gap": 0.79}


def test_levels_move_each_core_alone():
    print("moving core A's level up 46 mV and core B's up 66 mV")
    state = loop.settle_dividers(rest_state(), {"xpll.xosc.vba": 1.046, "xpll.xosc.vbb": 1.046})
    assert state["xpll.xosc.vba"] == pytest.approx(1.046, abs=1e-12)
    assert state[CORE + "ga_n"] == pytest.approx(1.047, abs=1e-12)
    assert state[CORE + "xrap.rb"] == pytest.approx(1.045, abs=1e-12)
    assert state["xpll.xosc.vbb"] == pytest.approx(1.046, abs=1e-12)
    assert state[CORE + "xrbn.rb"] == pytest.approx(1.047, abs=1e-12)
    for node in ("xpll.xosc.ct_a", "xpll.xosc.ct_b", CORE + "vg", CORE + "gap"):
        assert state[node] == rest_state()[node]


def test_divider_lines_are_read_from_osc_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    lines = loop.divider_lines(path)
    print("read", sorted(lines))
    assert lines["xroa"][1:3] == ["vba", "ct_a"]
    assert lines["xrtb"][-1] == "l=218"


def test_missing_divider_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("xrob vbb ct_b", "xrx vbb ct_b"))
    with pytest.raises(BenchError, match="xrob"):
        loop.divider_lines(path)
