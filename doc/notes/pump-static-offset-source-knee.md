# Static offset of the pump across the vtune window

## Failure

With the replica servo and the matched tails, the `pump` bench (`signoff sim signoff/fogel.toml pump --corner CORNER`, trim code 2 from the logic's table at every corner) missed the 5 ps row at every corner. The offset was largest at the ends of the window.

| Corner | 0.4 V | 0.85 V | 1.3 V |
|---|---|---|---|
| tt | +6.25 ps | -1.24 ps | -7.23 ps |
| ss | +9.78 ps | | +3.38 ps |
| ff | +6.16 ps | | -3.68 ps |

The ss and ff figures at the ends come from the bench's own charge deck (`charge_deck` in `benches/pump.py`) run alone at code 2 with the development headers, which gives the tt sweep of the bench to the last digit.

## Cause

Each term was measured at tt and code 2 in the bench's charge deck at zero error, with 0 V sources in series with the two out cascodes and the sense resistor.

| Term | 0.4 V | 1.3 V | Share of the offset |
|---|---|---|---|
| Detector pin skew (DN rises first) | 1.2 ps | 1.3 ps | the same at every vtune and corner (1.2 to 1.6 ps) |
| Servo residual, rep against outf | +22 mV | -22 mV | DC mismatch of 0.3%, about 0.3 fC over the overlap, of the opposite sign to the offset |
| Charge through the UP out cascode per cycle | 134.7 fC | 134.3 fC | |
| Charge through the DN out cascode per cycle | 137.0 fC | 130.9 fC | |
| Current into the servo's sense filter | 0.8 fC | 0.9 fC | a nearly constant 2 ps, whose cause was not traced |

About 85 fC of each side's charge flows between pulses as the tail of its cascode source node, so the offset is the small difference of two large charges. To split UP from DN, the pump was driven alone with 300 ps pulses and 80 ps edges, out held by a source (tt, code 2). Superposition held within 0.35 fC at tt and ff, and within 1.9 fC at ss.

| Pulse | 0.4 V | 1.3 V | DC current, 0.4 V | DC current, 1.3 V | Charge beyond I times 300 ps |
|---|---|---|---|---|---|
| UP alone | 150.1 fC | 146.8 fC | 413.6 uA | 381.8 uA | 26.0 fC, 32.3 fC |
| DN alone | 149.6 fC | 141.0 fC | 412.8 uA | 383.0 uA | 25.8 fC, 26.0 fC |

The DN pulse's extra charge stays constant, while the UP pulse's grows by 6.3 fC from 0.4 to 1.3 V, which is the whole spread at tt. The UP source (mp) runs with 0.13 V across it at 0.4 V and 0.108 V at 1.3 V, 4 to 5 Ut, on the knee of its weak-inversion curve. Each UP pulse refills uco from upz, and upz dips by 60 to 67 mV, so the source delivers extra current for the length of the dip. upz follows out because the L 0.5 cascodes need more gate drive as their drain rises (ucd 1.629 V at 0.4 V and 1.655 V at 1.3 V between pulses), so the source sits deeper in the knee at the top of the window. At ss the source's knee is wider (Ut at 125 C) and the cascode source uco already drifts down to out between pulses at 1.3 V (1.375 V against 1.297 V before the pulse), so the UP side has no margin to give.

The extra charge of both sides also scales with the corner (at 0.85 V, UP 30.3 and DN 26.3 fC at tt, 45.2 and 43.0 fC at ss, 14.4 and 12.1 fC at ff), and their balance moves from corner to corner by 3 fC, which no single knob of the pump moves apart.

## Attempts

The figures below are the net charge per cycle at zero error, in fC, at 0.4, 0.85 and 1.3 V (positive is UP excess, and at tt 1 fC is about 2.5 ps). "Ideal drive" is the single-pulse deck above with both pulses together. "Bench deck" is the bench's own charge deck with the detector and filter, at code 2 with the development headers (`benches/dev/headers.py`). The ideal-drive deck and the probed copies of the bench deck were development decks and are not kept in the repository. Only the fitted version was run through `signoff sim`.

| Version | Deck | tt | ss | ff |
|---|---|---|---|---|
| As found (rp 3.0 kohm, uco MIM 0.46 pF, mua8 W 2) | bench deck | -2.86, +0.17, +2.64 | -3.57, , -1.29 | -3.62, , +1.50 |
| 1. Out-side cascodes and replicas at half width, uco MIM 0.23 pF | bench deck | +10.77, , +15.93 | | |
| rp 6.0, 7.5 and 9.0 kohm alone (UP minus DN at tt, 0.4 and 1.3 V) | ideal drive | -3.30 and -0.91, -3.93 and -2.68, -4.48 and -4.03 | -11.3, -10.7, -19.9 at 9 kohm | |
| 2. rp 5.3 kohm, mua8 W 3, uco MIM 0.49 pF | bench deck | -0.59, +1.74, +2.89 | -2.46, -1.09, -3.07 | -0.72, +1.56, +2.82 |
| 2, with mua8 W 4 | bench deck | , +4.33, | , +1.43, | |
| 2, with 2 pF on cx and on pcx | ideal drive | -5.36, -2.44, -1.16 | -6.87, -5.12, -7.63 | -9.13, -6.74, -4.62 |
| 3. PMOS cascodes at L 1, rp 6.8 kohm, mua8 W 3, uco MIM 0.49 pF | ideal drive | +27.2, +28.5, +29.1 | +21.8, +22.4, +21.3 | +27.3, +28.5, +29.4 |
| 3, with 0.43 pF on dco | ideal drive | +6.85, +8.92, +10.20 | +2.38, +4.32, +3.92 | +5.10, +6.91, +8.66 |
| 3, without the uco MIM, mua8 W 2 | ideal drive | +3.23, +5.01, +6.36 | -1.09, -0.16, -0.73 | |
| 3, NMOS cascodes at L 1 as well, rc 6.7 kohm, no MIM, mua8 W 2 | ideal drive | -10.8, -8.3, -8.2 | -12.2, -9.9, -12.5 | -15.5, -13.6, -11.7 |

Halving the cascodes shortened the tails but lengthened the pulses, and left the 5 fC spread as it was. A larger margin resistor rp flattens tt and ff because the UP source leaves its knee, but at ss it takes the room that uco needs at 1.3 V. Longer PMOS cascodes cut their drain dependence and gave the flattest curves (1.0 to 2.1 fC from end to end), but with 20 to 28 fC of UP excess that no uniform element removes: a MIM on dco to match it steepened the curves again. The size of mua8 moves tt and ss together in the bench deck, so it cannot move the ss centre against tt.

Attempt 2 was fitted on its own branch, with the uco MIM at 0.5 pF (15.9 um), and was not taken into the design: it lowers the worst corner (ss) but raises tt and ff, and it came after the trim table of the landed design had been characterised. The pump in `circuits/cp.sp` is the one before these attempts. The margin resistor also lowers the DC mismatch of UP and DN at codes 0, 8 and 15 from 0.31% to 0.09% at tt.

## Results

`signoff sim signoff/fogel.toml pump --corner CORNER --samples 0`, run one corner at a time with `-j 1` and `FOGEL_JOBS=1`, before the bench took its band search from the model (bands 9, 13 and 4 at tt, ss and ff). The offsets at 0.4, 0.85 and 1.3 V do not depend on the band.

| Corner | 0.4 V | 0.85 V | 1.3 V | At lock | Gain +0.1 ns | Gain -0.1 ns | Spur | Icp at lock | Mismatch | Power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.32 ps | -6.01 ps | -8.94 ps | -7.78 ps | 0.932 | 0.870 | -60.1 dBc | 395.0 uA | 0.09% | 1.50 mW |
| ss | +6.28 ps | +1.74 ps | +8.73 ps | -1.29 ps | 0.938 | 0.854 | -58.2 dBc | 316.5 uA | 0.49% | 1.17 mW |
| ff | +0.40 ps | -4.11 ps | -6.94 ps | -4.71 ps | 0.924 | 0.903 | -58.1 dBc | 500.6 uA | 0.32% | 1.93 mW |

The worst offset over the three corners falls from 9.78 ps (ss) to 8.94 ps (tt), but tt and ff are worse than before (7.23 and 6.16 ps), because the uco MIM that centres ss pushes tt and ff towards UP excess at 1.3 V. With the MIM at 0.49 pF, the bench deck gave 8.20 ps at tt, 9.62 ps at ss and 6.33 ps at ff. Icp at lock moved from 401.3 to 395.0 uA at tt, and the trim table was not regenerated.

With mismatch (`signoff sim signoff/fogel.toml pump --corner tt --samples 6 -j 1`, run with `FOGEL_JOBS=1` after the bench took its band search from the model), the six samples gave a reference spur of -68.1 to -59.6 dBc against -42 dBc, a static offset of 7.7 to 24.1 ps, and a worst UP and DN mismatch of 0.93 to 3.80%.

## Open

The row is still missed. Of the two remaining parts, the spread across vtune (3.5 fC at tt and ff, 2 fC at ss) comes from the UP source's knee and the uco drift room, and the corner-to-corner shift of the centre (ss needs about 3 fC more UP charge than tt) from the balance of the two pulses' refill charges, which grow from 13 fC at ff to 44 fC at ss. Both come from the steering switches sitting below cascodes whose source nodes drift between pulses. A pump whose out cascodes stay on between pulses, or whose refill charge is a small fraction of the pulse, would remove both. Neither was tried.
