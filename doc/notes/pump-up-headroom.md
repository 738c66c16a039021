# Pump UP current falls at the top of the vtune window

The first pump had a plain L = 2 um pfet_01v8_lvt source, 20 um steering switches and a 40 um pass gate in series with out. At 1.71 V and vtune 1.3 V the source was left with about 0.23 V and went into triode, so UP fell 15% below DN at code 8 (ss, `benches/pump.py` with `header_ss.spice`). Even with the pass gate removed, channel-length modulation of the L = 2 um source alone still gave 5% at ss.

The fix is a low-voltage cascode on both sides (a res_high_po in each diode branch sets the cascode margin), a 1920 um cascode with 80 um steering switches on the UP side and a 400 um PMOS in the output pass gate. The worst mismatch at code 8 over vtune 0.4 to 1.3 V was 2.2% at ss and 0.8% at tt.

The steering switches have since moved below a pair of 960 um cascodes and the pass gate is gone. A 1920 um cascode with 160 um switches gave 4.5% at ss but loads out with more drain capacitance.

With the UP switches at 40 um, L 0.15 (pfet_01v8), `benches/pump.py` gives the worst mismatch at code 8 over vtune 0.4 to 1.3 V as 3.0% at tt, 6.5% at ss and 2.0% at ff. The UP current falls steadily as out rises, even where the cascode has 0.6 V across it.

| Corner | UP at 0.4 V | DN at 0.4 V | UP at 1.3 V | DN at 1.3 V |
|---|---|---|---|---|
| tt | 773.3 uA | 755.6 uA | 741.1 uA | 763.7 uA |
| ss | 620.3 uA | 613.1 uA | 584.3 uA | 623.7 uA |
| ff | 975.8 uA | 957.0 uA | 943.3 uA | 962.8 uA |

The UP source has only about 0.2 V across it at ss, close to the edge of saturation, so a small rise of its drain with out moves its current. In dev runs at ss, raising the margin resistor from 3.0 to 6.0 kohm gave 5.6%, and L 1 for the four UP cascodes gave 5.0%. Neither is fitted. This is open, and in lock it sets most of the remaining static phase offset at high vtune.
