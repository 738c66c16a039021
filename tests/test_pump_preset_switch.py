# Device currents, level and settling read by the preset switch script

import numpy as np
import pytest

from benches.dev import pump_preset_switch as leakage

NETLIST = """* charge pump
.subckt cp vdda vss out
xmpco out pcx uco vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=960 nf=32
xmsuo uco gu_o upz vdda sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16
xmprn1 out preset mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=2
xmic ba out tail_b vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=2
xrof out outf vss sky130_fd_pr__res_high_po w=0.35 l=35
.ends cp
"""
DEVICES = [("xmpco", "sky130_fd_pr__pfet_01v8_lvt"), ("xmsuo", "sky130_fd_pr__pfet_01v8"),
           ("xmprn1", "sky130_fd_pr__nfet_01v8")]
NODES = ["mid", "dump"]
LOG = """Note: op finished
idle out -2.33357e-09
node mid 0.8565362875
node dump 0.8554130246
device xmpco 1.146696836e-09
device xmsuo 9.904995635e-10
device xmprn1 3.271104997e-22
"""


def test_devices_on_the_output_and_its_feeds():
    assert leakage.devices_on(NETLIST) == DEVICES


def test_devices_refuse_a_netlist_without_them():
    with pytest.raises(ValueError):
        leakage.devices_on(".subckt cp a b\nxm1 a g b b sky130_fd_pr__nfet_01v8 l=1 w=1\n.ends\n")


def test_deck_probes_each_device_inside_the_pump():
    text = leakage.deck("h.spice", "cp.sp", DEVICES, NODES, trim=8)
    assert 'echo "device xmsuo $&@m.xcp.xmsuo.msky130_fd_pr__pfet_01v8[id]"' in text
    assert "vtrim3 t3 0 {1*vdd}" in text and "vtrim0 t0 0 {0*vdd}" in text
    assert "vout out 0 0.85" in text


def test_values_read_with_their_signs():
    values = leakage.read_values(LOG, DEVICES, NODES)
    assert values["idle"] == pytest.approx(-2.33357e-9, abs=1e-14)
    assert values["nodes"]["mid"] == pytest.approx(0.8565362875)
    assert values["devices"]["xmsuo"] == pytest.approx(0.9905e-9, abs=1e-13)


@pytest.mark.parametrize("text", ["", LOG.replace("idle out -2.33357e-09\n", ""), LOG.replace("0.8554130246", "oops"),
                                  LOG.replace("device xmsuo", "device xmsuo_x"), LOG + "node mid 0.9\n",
                                  LOG.replace("3.271104997e-22", "nan")])
def test_values_refuse_missing_garbled_or_repeated(text):
    with pytest.raises(ValueError):
        leakage.read_values(text, DEVICES, NODES)


def rising(tau, level=0.9, start=0.4, begin=100e-9, stop=4e-6):
    time = np.linspace(0, stop, 4001)
    values = np.where(time < begin, start, level - (level - start) * np.exp(-(time - begin) / tau))
    return time, values


def test_settle_time_of_a_known_exponential():
    time, values = rising(0.3e-6)
    expected = 0.3e-6 * np.log(0.5 / 0.01)
    assert leakage.settle_time(time, values, 0.9, 100e-9) == pytest.approx(expected, abs=2e-9)


def test_settle_time_follows_the_time_constant():
    fast = leakage.settle_time(*rising(0.2e-6), 0.9, 100e-9)
    slow = leakage.settle_time(*rising(0.4e-6), 0.9, 100e-9)
    assert slow / fast == pytest.approx(2, rel=0.01)


def test_settle_time_counts_a_late_excursion():
    time, values = rising(0.2e-6)
    values = values.copy()
    values[(time > 2.0e-6) & (time < 2.1e-6)] += 0.02
    assert leakage.settle_time(time, values, 0.9, 100e-9) == pytest.approx(2.0e-6, abs=2e-9)


@pytest.mark.parametrize("case", ["unsettled", "inside", "nan", "short"])
def test_settle_time_refuses_a_run_that_shows_no_settling(case):
    time, values = rising(0.3e-6)
    if case == "unsettled":
        time, values = rising(3e-6)
    elif case == "inside":
        values = np.full_like(time, 0.9)
    elif case == "nan":
        values = values.copy()
        values[5] = np.nan
    else:
        time, values = time[:5], values[:5]
    with pytest.raises(ValueError):
        leakage.settle_time(time, values, 0.9, 100e-9)
