# Oscillator coil tap ratio

The switching pairs sit on the inner taps of each coil and the tank capacitance on the outer ends. The tap ratio is 0.75, defined as the tap-to-tap voltage over the end-to-end voltage in the differential mode with the taps unloaded. It was chosen before any other size.

| Quantity | coil_a | coil_b |
|---|---|---|
| End-to-end inductance at 3.2 GHz | 2.03 nH | 1.74 nH |
| Q at 3.2 GHz | 11.1 | 11.3 |
| Tap ratio | 0.751 | 0.751 |
| Inner segment (tap to centre tap) | 419.8 pH | 361.1 pH |
| Outer segment (end to tap) | 62.7 pH | 53.9 pH |
| Coupling within a half, across halves | 0.6, -0.4 | 0.6, -0.4 |

The pair's capacitance, which moves with the supply, loads the tank by the square of the ratio (0.56), and the drain swing is 0.75 of the tank swing, so the switches stay well inside the 1.95 V limit. A lower ratio would shield the tank further, but the tap resistance also falls with the square of the ratio. With 8.4 mA in the two cores the tank swing then drops below about 0.6 V differential, which leaves too little gate drive on the 0.3 um pairs. A ratio closer to 1 gives back the swing but loses most of the shielding.

The cross-coupling coefficients are negative only because of the node order in the netlist. They add in the differential mode, as in a centre-tapped spiral. You can check the table with an AC run of the two coils alone, driving the outer ends differentially with the centre tap open.

The figures of 8.4 mA and 0.6 V above belong to the first, current-fed core. The voltage-fed core that replaced it
holds its centre taps at about 0.2 V, and with its taps swinging as a sine it takes about 10 mW with its regulator
at tt, as the note on the taps' common mode describes.
