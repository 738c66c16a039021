# Pump replica servo

## Failure

The replica branches of the first pump ran open loop, so nothing held DN equal to UP as vtune moved. The UP current falls as out rises while DN stays nearly flat, and the detector and pump showed a static offset of 15 ps at ss and 0.85 V and 50 ps at 1.3 V. The closed loop at ss ended 45 ps from lock.

## Fix

A replica stack, one sixteenth of both pump paths with their switches held on, meets at node rep. An amplifier compares rep with out and adds or removes current at the diode of the DN mirror (cy), so DN follows UP at the present vtune. The amplifier has an NMOS and a PMOS input pair whose currents are folded onto the side they push, because the NMOS pair stops working near 0.55 V and the PMOS pair near 1.05 V at ss. cy stays a low-impedance diode node, which leaves rep with its 2 pF MIM as the servo's one slow pole.

The first servo left 1.5 to 2% of mismatch at ss. The replica devices had other finger widths than the pump devices (2.5 um switch fingers against 20 um, 30 um cascode fingers against 40 and 20 um), and at minimum length the narrow fingers have another threshold. The pump's switches and cascodes now use exactly the replica's finger widths (2.5 um and 1 um for the UP and DN switches, 30 um for both cascodes). The cascode margin resistor of the DN mirror went from 3.7 to 6.2 kohm, because the DN source ran in triode with 0.1 V across it at ss.

The servo's view of out goes through a 200 kohm and 2 pF low-pass. Without it, the 20 mV step of out at each pulse went straight through the amplifier to cy and moved the DN current by tens of microamperes inside the reference cycle.

The unit current is now set by six R1 units instead of four, so I0 is about 350 uA (Icp at code 8 is 521 uA at tt and 0.85 V).

## Results

From the DC part of the `pump` bench (`signoff sim signoff/fogel.toml pump --corner CORNER --samples 0`), the worst mismatch of UP and DN over vtune 0.4 to 1.3 V for codes 0, 8 and 15, with the UP sources at L 1 and the DN margin resistor at 5.5 kohm as in the note on the static offset at the ends of the vtune window:

| Corner | Mismatch (%) | Icp at code 8, 0.85 V (uA) | Pump supply power, code 8, idle (mW) |
|---|---|---|---|
| tt | 0.31 | 530.8 | 1.51 |
| ss | 0.82 | 424.2 | 1.19 |
| ff | 0.42 | 673.4 | 1.96 |

The worst case at ss is code 15 at 1.3 V, where the servo's finite gain leaves rep about 25 mV from out.

## Mismatch samples

Six mismatch samples at tt (`signoff sim signoff/fogel.toml pump --corner tt --samples 6`) gave a worst UP and DN mismatch of 0.91 to 3.87%, against 0.31% without mismatch, and a static offset of 7.7 to 23.2 ps. The servo matches the replica stack, so a random difference between the replica devices and the pump devices, at one sixteenth of their area, stays as UP and DN mismatch. The reference spur stayed between -69.7 and -64.7 dBc in the same samples. Larger replica devices, at the cost of replica current, would reduce this. That was not run.
