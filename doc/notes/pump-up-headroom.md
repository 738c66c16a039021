# Pump UP current falls at the top of the vtune window

The first pump had a plain L = 2 um pfet_01v8_lvt source, 20 um steering switches and a 40 um pass gate in series with out. At 1.71 V and vtune 1.3 V the source was left with about 0.23 V and went into triode, so UP fell 15% below DN at code 8 (ss, `benches/pump.py` with `header_ss.spice`). Even with the pass gate removed, channel-length modulation of the L = 2 um source alone still gave 5% at ss.

The fix is a low-voltage cascode on both sides (a res_high_po in each diode branch sets the cascode margin), a 1920 um cascode with 80 um steering switches on the UP side and a 400 um PMOS in the output pass gate. The worst mismatch at code 8 over vtune 0.4 to 1.3 V was 2.2% at ss and 0.8% at tt.

The steering switches have since moved below a pair of 960 um cascodes and the pass gate is gone. The worst mismatch at code 8 is now 2.7% at tt and 6.1% at ss, where UP falls to 585 uA against 622 uA DN at vtune 1.3 V. A 1920 um cascode with 160 um switches gave 4.5% at ss but loads out with more drain capacitance. This is open.
