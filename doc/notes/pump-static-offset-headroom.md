# Static offset at the ends of the vtune window

## Failure

With the replica servo and the matched tails, the `pump` bench held the static offset within 3.3 ps at tt, but at ss it was -6.8 ps at vtune 0.4 V and +24.5 ps at 1.3 V, and at ff +9.6 ps at 0.4 V (one settling cycle, trim codes 15 at ss and 2 at ff). At ss and 1.3 V, code 15, the UP source (mp, L 2) had 0.171 V across it against a saturation voltage of 0.222 V, and its output conductance was a third of its transconductance. The UP cascode had 0.175 V against 0.144 V. With the source in triode, the UP current followed every move of its drain node at the switching edges, and the tail of the out cascode no longer had the 1/t shape that the matching capacitor on uco relies on.

## Fix

The UP source and its three replicas went from L 2 to L 1 at the same width, which lowers the saturation voltage by about a third. In a charge sweep at ss, 1.3 V and code 15 (three settling cycles), the offset went from +18.5 to -0.3 ps. It moved the offset at ss and 0.4 V from about -7 to -13.4 ps. The cascode margin resistor of the DN mirror then went from 6.2 to 5.5 kohm, which shifts the offset at every vtune by about the same amount and centres the ss offsets between the two ends.

These cases were run with the charge decks of the `pump` bench on the development headers:

| Version | ss 0.4 V | ss 1.3 V | ff 0.4 V |
|---|---|---|---|
| mp L 2, margin 6.2 kohm | | +18.5 ps | |
| mp L 1, margin 6.2 kohm | -13.4 ps | -0.3 ps | +2.3 ps |
| mp L 1, margin 4.5 kohm | +4.3 ps | +15.0 ps | |
| mp L 1, mn L 0.5, margin 4.5 kohm | +7.9 ps | +18.5 ps | |
| mp L 1, margin 5.5 kohm (fitted) | -7.6 ps | +5.1 ps | +6.2 ps |

## Results

The `pump` bench (`signoff sim signoff/fogel.toml pump --corner CORNER --samples 0`) gives, at the trim code that it picks for 100 MHz:

| Corner | Trim code | Offset at 0.4 V | at 0.85 V | at 1.3 V | at lock | Gain +0.1 ns | Gain -0.1 ns | Spur |
|---|---|---|---|---|---|---|---|---|
| tt | 7 | +0.77 ps | -3.97 ps | -8.21 ps | -4.72 ps | 1.011 | 0.878 | -67.0 dBc |
| ss | 15 | -7.58 ps | -3.24 ps | +5.13 ps | -6.71 ps | 1.010 | 0.890 | -56.4 dBc |
| ff | 2 | +6.16 ps | +0.84 ps | -3.68 ps | -1.12 ps | 0.958 | 0.921 | -60.7 dBc |

## Open

The row `pump_static_offset` (5 ps) is missed at every corner, by 3.2 ps at tt, 2.6 ps at ss and 1.2 ps at ff. The margin resistor moves both ends of the window together, so it cannot remove the spread across vtune, which runs one way at tt (+0.8 to -8.2 ps) and the other at ss (-7.6 to +5.1 ps). It comes from the squeezed DN side at the bottom of the window and the squeezed UP side at the top, where a cascode tail leaves the weak-inversion shape that the matching capacitor on uco relies on. Wider out-side cascodes with the matching capacitor resized, or a lower Icp at ss where the trim reaches code 15, are the next things to try. Neither was run.
