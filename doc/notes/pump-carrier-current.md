# The oscillator's current at twice the carrier, at the pump

The varactors draw a current at twice the carrier from vtune. In a locked integer-N loop it is coherent with the reference, so it reaches the filter at the same phase in every reference cycle and can move the pump's zero-charge point. The pump bench and the loop bench's charge runs therefore draw it from vtune in their charge decks.

## How the current is measured

`measure_carrier` in `benches/pump.py` runs the oscillator bench's own deck through the loop filter, with a 0 V ammeter between the filter's output and the oscillator's vtune and the divider released from reset at 4 ns. Between 14 and 34 ns it fits the ammeter's current with a sine at twice the counted carrier, referred to the last rising edge of the divided clock at mid-supply, beside a constant and a slope. The charge deck then draws `A cos(2 pi 64 fref (t - t_div) + phase)` from vtune with a B source, where t_div follows each cycle's divided edge, so the current keeps its phase to the divided clock when the error steps, as the oscillator does in the loop. The pump bench measures it at 0.4, 0.85 and 1.3 V and at the lock vtune, and the loop bench at its held vtune. Mismatch samples of the pump bench run without it, because they judge only the spur, which it moved by 0.4 dB at ss.

The charge decks with the current take a 6.25 ps largest step, 25 points a cycle at 6.4 GHz, against 50 ps without it.

## What it does at ss

The pump bench at ss on commit e52bf72 (band 12, trim 13, lock vtune 0.809 V) read a current of 0.900 mA peak at -50.0 degrees from the divided edge at the lock vtune, 0.831 mA at 0.85 V, 0.891 mA at 0.4 V and 0.510 mA at 1.3 V. That is less than half of the 2.1 mA that was assumed when the offset was first estimated, because the varactors' wells on vtune carry part of it inside the oscillator.

| Pump bench at ss | without the current (50 ps step) | with it |
|---|---|---|
| static offset at 0.4, 0.85, 1.3 V (ps) | -4.30, -0.17, +5.15 | -3.47, +0.87, +6.20 |
| static offset at lock (ps) | -2.51 | -2.86 |
| charge gain, UP longer by 0.1 ns | 1.035 | 0.993 |
| charge gain, DN longer by 0.1 ns | 0.898 | 0.870 |
| spur (dBc) | -55.8 | -56.2 |
| CPU time (s) | 201 | 800 |

`benches/dev/filter_carrier.py` split the change at the lock vtune into the time step and the current. With the 50 ps step and no current the offset read +0.38 ps and the slope 544 uC/s. With the 6.25 ps step and no current it read +0.69 ps and 518 uC/s, and with the current +1.53 ps and 504 uC/s. The coarse step alone overstated the charge slope by 5%, and the current moves the offset by +0.8 ps and lowers the slope by another 2.7%.

## R3 against the current

Attempt 1 raised R3 from 200 ohm to about 2 kohm (w 1.41, l 7.5) and cut C3 from 1.1 pF to 0.6 pF (17.2 um), which the model says costs no phase margin, so that ten times less of the ripple on vtune reaches the pump node. The same dev run at ss read +0.78 ps without the current and +2.02 ps with it, 507.6 uC/s. The shift stayed at +1.2 ps and the slope loss at 7%, so the current does not act through R3 and the pump node, and the change was not taken. The filter is as before.

The loop's fitted offset at ss (about -19.5 ps in the sign-off runs) is therefore not the current at twice the carrier, which accounts for about 1 ps of it.

## What the loop shows at ss

The loop bench at ss on commit c229b75 before the divider correction of its rest state (run in `build/signoff/loop_ss_r1`, the charge gains taken with the current) locked with 33.0 ps of error. Over its last 20 cycles the mean error was -28.2 ps, with the DN pulse 32 ps wider than the UP pulse at the pump's inputs. The gain fit's offset read -19.1 ps, and the pump's own charge offset at the loop's held vtune (0.736 V) read +2.7 ps, so the two disagree by 21.8 ps, against the 5 ps aimed at. The charge gains read 1.015 (UP longer) and 0.870 (DN longer), and the loop-gain ratio 1.039.

A longer run of the same oscillator deck at ss (band 12, vtune 0.736 V, 300 ns) shows that the oscillator also draws a DC current from vtune once its varactor gates have settled: -0.38 uA over 14 to 54 ns, then +0.67 to +0.69 uA in every 40 ns window from 50 to 290 ns. The charge decks do not draw this DC part yet, because the measurement window of `measure_carrier` ends at 34 ns. That deck runs with device bypass, as the oscillator bench does. The closed loop deck at ss without bypass drew 0.15 fC a cycle from vtune, 15 nA, so the 0.68 uA is not taken as the oscillator's DC current, and the charge decks still draw none. The loop's offset at ss came from device bypass in the loop decks, not from the circuit (design note on device bypass in the loop decks); the figures of this section come from decks with bypass.
