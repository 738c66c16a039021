# Static offset at the ends of the vtune window

## Failure

With the replica servo and the matched tails, the `pump` bench held the static offset within 3.3 ps at tt, but at ss it was -6.8 ps at vtune 0.4 V and +24.5 ps at 1.3 V, and at ff +9.6 ps at 0.4 V (one settling cycle, trim codes 15 at ss and 2 at ff). At ss and 1.3 V, code 15, the UP source (mp, L 2) had 0.171 V across it against a saturation voltage of 0.222 V, and its output conductance was a third of its transconductance. The UP cascode had 0.175 V against 0.144 V. With the source in triode, the UP current followed every move of its drain node at the switching edges, and the tail of the out cascode no longer had the 1/t shape that the matching capacitor on uco relies on.

## Fix

The UP source and its three replicas went from L 2 to L 1 at the same width, which lowers the saturation voltage by about a third. In a charge sweep at ss, 1.3 V and code 15 (three settling cycles), the offset went from +18.5 to -0.3 ps. It moved the offset at ss and 0.4 V from about -7 to -13.4 ps. The cascode margin resistor of the DN mirror then went from 6.2 to 5.5 kohm, which shifts the offset at every vtune by about the same amount and centres the ss offsets between the two ends (-7.6 ps at 0.4 V, about +6 ps at 1.3 V by interpolation).

These cases were run with the charge decks of the `pump` bench on the development headers:

| Version | ss 0.4 V | ss 1.3 V | ff 0.4 V |
|---|---|---|---|
| mp L 2, margin 6.2 kohm | | +18.5 ps | |
| mp L 1, margin 6.2 kohm | -13.4 ps | -0.3 ps | +2.3 ps |
| mp L 1, margin 4.5 kohm | +4.3 ps | +15.0 ps | |
| mp L 1, mn L 0.5, margin 4.5 kohm | +7.9 ps | +18.5 ps | |
| mp L 1, margin 5.5 kohm (fitted) | -7.6 ps | | +6.2 ps |

## Open

The margin resistor moves both ends together, so it cannot remove the spread across vtune at ss, about 13 ps from 0.4 to 1.3 V, which comes from the squeezed DN side at the bottom of the window and the squeezed UP side at the top. The corner figures of the `pump` bench with the fitted version are given in the README's results once they are integrated, and the row `pump_static_offset` stays unmet where they exceed 5 ps.
