# Gate-to-bulk stress on the mode switches

With R_B of S1 and S2 returned to vss, the local bulk follows the tank swing through the junction capacitance and falls to -0.44 V, while the gate of a closed switch sits at vdd. The bench measured 2.24 V from gate to bulk in band 15 at vtune 0.4 V (tt), above the 1.95 V limit.

R_B of S1 and S2 now returns to the tank node the switch sits on, so the bulk takes the tank's DC level (about 0.78 V while oscillating) and still floats at RF. The switch on-resistance fell from 48 to 33 ohm because the body effect is gone.

## Closed bank switches at ff

At ff (1.89 V, -40 C) the worst pair was then a closed bank switch: 1.999 V from gate to source of the bit-2 switch in band 11 (benches/osc.py, ff). Its source and drain were biased at 0 V through 20 kohm. They did not sit at a steady offset. When the oscillation starts, the tank's common mode drops by 0.1 to 0.15 V, the bank MIMs carry that step onto the switch nodes, and the nodes then recover with a time constant of about 5 ns. In the bench's window they were still 40 mV below ground with 40 mV of swing on top.

The source, drain and local bulk of every bank switch are now biased at vsd (0.15 V, a 110 kohm and 10 kohm divider decoupled by 4 pF) instead of vss. The worst closed-switch pair at ff dropped to 1.845 V (bit 2 of core B, band 11). The closed switches lose 0.15 V of gate drive, which is estimated at 10% more on-resistance at ss. Every band still starts at ss.

## Gate lines above the rails

With the switch nodes fixed, the next worst pairs at ff were the gate lines themselves (mode_b, on2) at 1.91 to 1.92 V. The switches' overlap capacitance couples the tank's second harmonic onto each gate line, 25 mV peak, and the minimum-size inverters could not hold it. The inverters are now four times wider and each gate line has a MIM of about 10 fF per um of switch width to vss. S1 also gets its own inverter pair (mode to mode_b to mode_on), so its gate sees the same line as in the chip rather than the bench's ideal source. The gate lines now stay within 12 mV of the rails at ff, and the worst pair in the oscillator is the tap buffer's output at 1.905 V.
