# Settled start of the transistor loop run

The loop bench starts its transistor runs from a start state that pins every node for the operating
point, rather than from ngspice's settling transient. Four runs come before the closed loop, all of the
whole loop deck with the pump on hold:

| Run | Start | Length | What it gives |
|---|---|---|---|
| `loop_rest` | `benches/loop_seed.sp`, filter at the model's lock vtune | 4 us in Gear steps of 20 ns | the corner's rest state |
| `loop_start` | rest state, kicked tank | 40 ns | how far the start-up moves the slow bias nodes, and the frequency offset |
| `loop_probe1` to `loop_probe3` | rest state, slow nodes moved, filter at the vtune for N times the reference | 100 ns each | frequency at the start, drift, starting edge |
| `loop` | the last probe's start state | the model's settling time and 22 cycles | the closed loop |

The seed is the loop's operating point at tt, found once by ngspice's settling transient with
`make loop-seed`. Because every node is pinned, the operating point at each corner converges by direct
iteration, and the bench still fails on any gmin or source stepping. Gear damps the tank, so the rest
run settles the bias nodes without starting the oscillator.

## Failures met on the way

At ff the settling transient stopped on a varactor's cosh overflow at its first step, as before.

KLU refused the first start state ("KLU mode cannot create a new element ... for .ic"). The varactor
model turns its charge into a behavioural source on an internal node (`cg_int1`), which has no diagonal
element, so that node is left out of the state.

The first start state from the ff rest run stopped at 4 fs with the same cosh overflow and a time step too
small at a varactor's inner node, while the tt seed started at ff without trouble. The rest run ends in a
transient, so the two ends of each coil segment differ by microvolts, and a pin on both ends turns that
into amperes through the coil at the operating point. The coils' inner nodes are now left out of the
state, so the operating point sets them through the coils.

## Slow bias nodes

Once the tank swings, the pairs' gate capacitance is nonlinear, and the charge that their mean needs is
drawn through the gate resistors from the filtered gate bias (vgf, 100 kohm into about 19 pF). The
`loop_start` runs measured vgf 4.7 mV above its rest level against the replica at tt and 25.5 mV above it
at ss, 40 ns after the kick, with the gates following it. That level then decays in about 2 us, which is
the drift that the loop tracked before. The varactor bias (vba, vbb) and the regulator's filtered reference
moved by less than 1.5 mV.

Each slow node settles where it keeps its rest offset from a fast reference node (vgf and the pair
gates against vg, the varactor bias and gates against their centre tap, vfilt against vref), because no
DC current flows through its resistor once settled. The bench reads both means over whole tank cycles at
the end of `loop_start`, and the probes start with each slow node moved by the difference.

The table compares held runs from the rest state with held runs from the settled start, both at the vtune
that the settled start's probes chose. Means are over whole tank cycles, and the drift is the slope of the
frequency over 10 ns windows from 40 to 100 ns, in total and apart from what vtune's own settling moves
through the bench's curve.

| Corner | Start | vgf above vg at 45 ns | Frequency at 45 ns | Drift, total | Drift, apart from vtune |
|---|---|---|---|---|---|
| tt | rest | 4.5 mV | 3.20007 GHz | -11.8 MHz/us | -4.5 MHz/us |
| tt | settled | -0.1 mV | 3.19978 GHz | -8.0 MHz/us | -2.9 MHz/us |
| ss | rest | 21.9 mV | 3.19705 GHz | -10.5 MHz/us | -2.8 MHz/us |
| ss | settled | -0.2 mV | 3.20003 GHz | -18.2 MHz/us | -2.7 MHz/us |

The settled start removes the gate-bias offset, which at ss held the oscillator 0.09% low, and which would
have decayed over about 2 us inside the loop run (about 1.7 MHz/us at ss, from the -160 MHz/V of gate bias
measured in the oscillator's class-D notes). A 100 ns held run is too short to resolve that slope against
the rest, which comes from vtune settling after the start-up and moves the frequency by 10 to 20 MHz/us in
the first 100 ns. The model starts from the pump node, C1 and vtune read at the starting edge, so it
carries that settling too. The rest rows were run from copies of the accepted probe's deck with the slow
nodes at their rest levels (`benches/dev/loop_stages.py RUN FOLDER --rest-slow-nodes` runs the same start
through the bench's own probes).

## Frequency at the start

The held oscillator runs 0.80% (tt), 0.65% (ss) and 0.63% (ff) above the oscillator bench's curve at the
model's lock vtune. The bench moves vtune by the curve's local slope until a probe finds the oscillator
within 0.02% of N times the reference, in at most three probes. The start-up of the tank pushes vtune about
7 to 10 mV above its pinned value, and it settles back towards C1 over some 50 ns, which the model sees
through the filter voltages read at the starting edge.

## Loop runs

Each column is one run of `signoff sim signoff/fogel.toml loop --corner X -j 1` on commit b05373b, on the
schematic. The CPU time counts every transistor run of the bench from the rest run on, and leaves out the
model's block measurements.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| band, trim | | 9, 4 | 12, 12 | 4, 0 |
| probe_offset_pct | | 0.753 | 0.853 | 0.716 |
| vtune of the last probe | | 0.680 V | 0.832 V | 0.774 V |
| start_error_pct | | +0.015 | -0.001 | +0.018 |
| probe_drift_mhz_us | | -3.44 | -2.42 | -1.95 |
| model's settling to 20 ps | | 0.52 us | 0.25 us | 0.40 us |
| transistor run after the start | | 0.870 us | 0.532 us | 0.720 us |
| lock_error_ps | at most 20 | 13.8 | 31.4 | 4.3 |
| step_error_pct | at most 20 | 21.1 | 20.6 | 29.4 |
| gain_ratio | 0.9 to 1.1 | 0.929 | 0.901 | 0.729 |
| power_mw | at most 36 at tt | 27.8 | 29.2 | 25.7 |
| duty_pct | 47 to 53 | 49.97 | 49.97 | 49.98 |
| cpu_s | | 1439 | 1137 | 1309 |

Every corner now reaches its operating point and runs to its end. No corner needs more than 30 CPU
minutes, so the two shorter runs that the specification allows in place of a long one are not built.

At ss the error settles to a flat -30 ps from about 0.35 us on and stays there to the end of the run, so a
longer run would not bring it under 20 ps. It looks like a static phase offset of the detector and pump in
the loop at 125 C, three times the pump bench's own static offset at ss. The cause was not looked for.

At every corner the loop locks at a vtune 0.08 to 0.16 V below the model's lock point, because the model
bench places the lock on the oscillator bench's curve. At tt the curve's slope there is 164 MHz/V against
the 217 MHz/V that the model bench uses for its bandwidth rows. The comparison in this bench uses the curve
moved onto the probe's measurement, so the model sees the slope at the loop's own vtune. The step error
misses by 1.1% at tt and 0.6% at ss, and at ff the transistors settle with 0.73 of the model's loop gain.
No cause of the ff gain was isolated. Between the first and the last probe, the held oscillator's slope
was 0.95 (ss, over 46 mV), 0.97 (ff, over 10 mV) and 1.27 (tt, over 8 mV) times the curve's, so the
moved curve does not explain it at ff.
