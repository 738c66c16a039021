# Pump pulse charge lost to the steering nodes

With the steering switches at the cascode drains, a single-sided pulse delivered about 30% less charge than Icp times the width into the loop filter (tt, 1 ns UP pulses, code 8). The switched node (the 1920 um cascode drain and the two switch sources, about 1 pF) was connected to out during the pulse and rose with it, because C2 is only 1 pF. When the pulse ended the node was returned to dump and its charge went there. The lag of dump behind out was not the cause: with dump tied to out by an ideal follower in a development deck, the loss fell only from 33% to 29%. A further 0.5 pF on the switched nodes increased it.

The fix places the switches between each current source and a pair of cascodes, one to out and one to dump. The switched nodes now sit at a fixed voltage set by the cascode gate, and the only node that follows out is the out cascode drain, which never leaves out. Hold and preset are now decoded in the pump's own input drivers, which steer both currents onto dump. The series pass gate from the pump to out, which added about 1.9 pF on out, has been removed.

Single-sided pulses measured at tt, code 8, with the inputs driven through a sky130_fd_sc_hd__buf_2, are given below as the error against the DC current at 0.85 V (755 uA up, 759 uA down). With out held at 0.85 V:

| Width (ns) | UP error | DN error |
|---|---|---|
| 0.2 | +31% | +8% |
| 0.5 | +3.8% | -6.1% |
| 1.0 | +0.2% | -7.1% |
| 2.0 | -0.1% | -4.6% |

Into the loop filter from 0.85 V, the UP error was -0.4% at 0.5 ns and -6.8% at 1 ns, against -30% before the change. A 2 ns pulse lifts out above the top of the vtune window and loses 31%.

These single-sided figures were taken with the 80 um lvt UP switches and have not been repeated since. The short-pulse excess comes from the cascode source nodes, which discharge through their cascodes when the switch opens and are recharged through the steering pair at the next pulse. In lock it showed up as 21.5 to 27 fC more charge in each UP pulse than in the DN pulse of the same width (tt), a static offset of about 30 ps. The UP switches are now 40 um at L 0.15 and the dump switch's driver opens it late, which brings the offset within 4 ps at ff and at tt up to vtune 0.85 V. The details and the figures that are still open are in the note on the static phase offset of the detector and pump.
