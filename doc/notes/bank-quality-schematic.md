# Quality of the bank's switched capacitance on the schematic

The bank's own row, bank_quality, asks for a Q of at least 40 at 3.2 GHz for the capacitance between codes 7 and 0 across either core's ends, in each mode. The bank bench (`benches/bank_q.sp`) drives the four ends with 1 V across each core in the phase pattern of the mode, so the closed mode switch carries no current, and takes the difference of each core's admittance between the two codes. On the schematic the row holds at tt and misses at ss and ff, in both cores and both modes. The two modes read alike to within 0.1%.

| Figure | tt | ss | ff |
|---|---|---|---|
| q_a (mode 0, mode 1) | 82.36, 82.36 | 29.80, 29.80 | -206.4, -206.3 |
| q_b (mode 0, mode 1) | 74.76, 74.77 | 29.23, 29.23 | -278.6, -278.5 |
| q_min | 74.76 | **29.23** | **-278.6** |
| Switched capacitance, core A | 172.4 fF | 195.9 fF | 149.5 fF |
| Switched capacitance, core B | 200.3 fF | 227.5 fF | 174.0 fF |

These come from `signoff sim signoff/bank.toml bank --corner tt,ss,ff -j 2 --schematic` at commit 95ab866. The split below comes from `build/venv/bin/python benches/dev/bank_q_split.py tt ss ff` at commit 1059252, which reruns the bench's decks in mode 1 as they are and with the 18 drain, source and bulk resistors of the bank switches 100 times longer.

| Core A (core B) | tt | ss | ff |
|---|---|---|---|
| Loss of the closed switches | 88.0 (100.1) uS | 172.7 (197.6) uS | 37.3 (39.5) uS |
| Loss of the open bits' bias resistors | 45.9 (46.2) uS | 40.6 (41.2) uS | 51.8 (52.0) uS |
| Q with the bias resistors 100 times longer | 33.6 (35.0) | 19.2 (19.9) | 69.8 (78.1) |

## Cause

The row's figure is the Q of a difference, so it is set by two losses that work against each other. With a bit closed, the channel resistance of its switch sits in series with the bit's MIMs. With a bit open, the drain and source nodes swing with the tank through the MIMs, and their 20 kohm bias resistors and the bulk resistor to vsd dissipate. The difference between codes is the closed switches' loss less the open bits' loss.

- At ss (125 C, 1.71 V) the closed switches lose about twice what they lose at tt, so the difference reaches Q 29. The switches alone give Q 19 there and 34 at tt. The cell's sizing comment gives Q 50 for bit 0 from its own MIMs, but a fifth to a third of the bits' series MIM capacitance at tt (212 fF for core A) stays in at code 7 through the open switches' junction and overlap capacitance, while the closed-switch loss is taken against the whole of it.
- At ff (-40 C, 1.89 V, low resistors) the closed switches lose less than the open bits' bias resistors, so the conductance of the difference changes sign and the Q is negative. At tt the same subtraction lifts the figure from 34 to 82.

## Fix

No change to the circuit was made, and none of the following was simulated. The switches alone must reach Q 40 at ss, which needs their resistance roughly halved (wider switches, or more gate drive than the 1.71 V less the 0.15 V of vsd), and the open bits' bias resistors must lose well under the closed switches' loss at ff, which needs them about ten times longer. Wider switches add off capacitance, so the bands' span must be checked with the oscillator bench and the trim table made again after such a change.

## Operating point at ff

At ff and -40 C the bench's operating point first needed dynamic gmin stepping, because the kit's nfet does not converge from a drain exactly at its source, and the bank has such nodes on every closed switch and every inverter output at a rail. The deck now starts each of these nodes 1 mV off its level with `.nodeset`, and its logs at tt, ss and ff show no gmin or source stepping.
