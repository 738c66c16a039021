# Noise model and jitter estimate

The random jitter that the `model` bench prints (`jitter_ps`) is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so every source is measured as a density from `.noise` at a fixed bias point, or as a sensitivity from a transient, and the model combines them. No noisy transient is run. The figure is the output's phase noise integrated from 10 kHz to 50 MHz, in ps rms at N times the reference.

The estimate is made at the lock point of the 100 MHz reference: the band that the search picks there, its lock vtune, the trim code of the logic's table for that band, and the loop parameters that the bench fits at that point. Every measurement runs through the corner's model header and netlist, in the same bench run.

## Sources and their transfers

Each source is referred to the output phase through the loop's own transfer functions in `model/loop.py`, with H = G/(1 + G).

| Block | Source | Measured as | Transfer to the output |
|---|---|---|---|
| reference buffer | the detector's input buffer (clkbuf_2) with the 50 ohm source | edge jitter of its two stages | N H |
| PFD and pump | the detector's UP and DN drivers (clkinv_1, clkinv_4) | edge jitter of the two stages, once for each side | N H |
| PFD and pump | the pump with UP and DN on, at the lock vtune | output noise current from `.noise`, weighted by the on-time per cycle | (2 pi / Icp) N H |
| filter | R1 and R3 | 4kTR with the fitted values | the filter's own transfer to vtune, 2 pi Kvco / s, 1 - H |
| divider | the converter, four TSPC stages and the detector's input buffer | edge jitter of each stage, added as powers | N H |
| oscillator | switching devices, coils, bank and varactor networks | impulse sensitivity and `.noise` at 16 instants of the cycle | 1 - H |
| oscillator | the varactors' bias resistors | noise at the varactor terminals from `.noise` | 2 pi Kvco / s, 1 - H |
| output buffer | the output converter (cml2cmos) into the serializer's load | edge jitter of its three stages | none, it is outside the loop |

The output buffer is driven from the oscillator's tap buffer, not from inside the loop, so its noise reaches the clock unshaped. The loop cannot correct it.

## Oscillator

The oscillator runs once at the lock vtune in the chosen band, with 40 charge kicks of 20 fC in slots eight cycles apart from 18 ns on, when the regulator has settled. Ten kicks go to each of four sites in turn: across each core's outer ends (tank A, tank B) and from each core's first inner tap to its pair's source (tap A, tap B). A site's kicks follow each other a tenth of a cycle apart and alternate in sign, and every ninth slot carries a pulse of no charge. The oscillator runs up to 0.2% off the nominal period, which moves a kick's phase by 0.016 cycle from one slot to the next, so a site's phases stay spread. The phase is read from core A's rising zero crossings, counted by edge. Every edge outside the 0.2 cycle before and the 3.5 cycles after each slot is fitted at once by the oscillator's own drift, a cubic spline in the edge count with a knot at every slot, and by one step at each slot. Each step gives that slot's phase shift, and its phase in the cycle is taken against the fitted edge before it.

The shift per charge at each site is fitted with a Fourier series up to the third harmonic, with the kick's sign as one more column. The tank sites use odd harmonics only, because a differential kick half a cycle later is the same kick reversed. The sign column takes up a step common to kicks of either sign, which a drift or an even-order response would give, and keeps it out of the curve. A pulse advances the phase by itself, probably because ngspice cuts its time step at the pulse's corners and the trapezoidal rule runs the tank slow only while the step is long. The pulses of no charge are meant to measure that step, but they reproduce it only in part (-0.04 to 1.48 mrad at ss and -0.07 to 1.22 mrad at ff, against 0.3 to 0.7 mrad common to the kicks), probably because a pulse of no charge does not make ngspice shorten its steps after the corners as a kick does.

The bench stops rather than pass on a sensitivity that the run cannot give:

| Check | Fails when |
|---|---|
| edge count | an interval between edges is more than 25% off the median (a missing or an extra crossing) |
| kicks reach the tank | the kicked steps are under 0.1 mrad rms |
| phase follows the drift fit | the fit's residual exceeds 0.1 of the kicked steps' rms |
| empty slots | a pulse of no charge reads a step more than 0.2 of the kicked steps' rms off the pulses' mean |
| kicks of either sign agree | a site's common step differs from the pulses' mean by more than 0.2 of the site's rms step |
| curve holds the kicks | a site's kicks scatter about its curve by more than 0.3 of the curve's rms |
| sensitivity is not a constant | a tap site's mean exceeds 0.7 of its rms |

The last three are not judged at a site whose rms step is under three times the larger of the residual and the pulses' spread, because such a site has no shape to judge and adds nothing.

The switching devices are biased at 16 instants of the last cycle before the kicks, each device as its own copy with its gate resistor and coupling capacitor and with its drain held through a noiseless coil. Each copy gives its drain's noise current density from `.noise`. The white part (at the carrier) folds onto the carrier through the product of the ISF and the noise at each instant, which gives the 1/f² region. The part above the white level at offset frequencies (flicker and the gate resistor's baseband noise) is weighted by the cycle's mean of the ISF times its amplitude, which gives the 1/f³ region. This is the formulation of Hajimiri and Lee in A general theory of phase noise in electrical oscillators. The second device of each core uses the ISF of the first half a cycle later.

The coils, the bank in its band's state and both varactor networks are probed across each core's outer ends at the carrier with the centre taps held at their running level. That noise current is white and stationary and uses the tank site's ISF.

The varactors' bias resistors (10 kohm at each varactor gate, and the core's bias resistor with its 8 pF filter) are run in a deck of their own with the tank nodes on their centre taps. Each varactor is given a share of Kvco in proportion to its size, the two varactors of a core add coherently for the part that the core's bias level carries, and the result is handled as noise at vtune.

## Edge jitter of CMOS stages

Each switching node of the reference, detector, divider and output paths is held at mid-supply through a noiseless 1 H coil, with the inputs of its stage at the levels that they have during the edge that the detector (rising) or the serializer uses, and loaded by its next stage. `.noise` gives the node's noise current density and impedance, and the operating point gives the driver's current I. The node's capacitance C comes from its impedance at 50 GHz. The node reaches mid-swing in T = C vdd / 2I, and the noise current integrated over that time gives an rms edge jitter of sqrt(S_i T / 2) / I (McNeill, Jitter in ring oscillators), with S_i read at 1/(2 pi T). The stages of a path add as powers. A path's edges at the reference rate are a white phase noise of 2 (2 pi f sigma)² / f.

## Pump

The pump's noise comes from `.noise` with UP and DN both on, its output held at the lock vtune through a 1 MH coil. In lock, both sides conduct for the detector's reset pulse each cycle, which a short transient of the detector and pump measures (`pump_on_ps`). A white source switched with a duty d keeps d of its density, and a slow one keeps d². The part of the density above its white level (from 50 MHz to 1 GHz) is treated as slow. The pump's off state is taken as silent. The servo's sense branch (about 200 kohm into 2 pF) stays on the pump node all the time, but its noise is counted only inside the on-state density. Above its 400 kHz corner its current noise into the pump node is about 0.3 pA/rtHz, about 1% of the on-state pump's weighted power.

The filter fit sees R1-C1 and the sense branch as two series RC branches on the pump node, which the impedance alone does not tell apart, and at tt it returns them swapped. The estimate takes the branch with the larger capacitance as R1-C1 before it counts R1's noise.

## What is left out

- The bias block, whose noise reaches every block, and the detector's flip-flops (their clock-to-output paths). The buffers before and the drivers after them are included.
- The CML stages: the oscillator's tap buffers and the CML divide-by-2. Their nodes are resistively loaded and switch in about 20 ps.
- The regulator, R_G and the gate-bias filter of the oscillator, and the correlation between the cores through the regulator.
- The swing's effect on the bank switches and the varactors, which are probed at the centre taps' DC level only.
- The other two references. The estimate is made at the 100 MHz lock point alone, although the loop's bandwidth is least at 97.5 MHz at ss.
- Flicker noise of the edge paths, which the integrating-node estimate does not carry.
- The reference source itself, which is ideal apart from its 50 ohm resistance.
- The pump's noise in its off state, and the detector's reset path, which is common to UP and DN.

## Bench figures

| Figure | Meaning |
|---|---|
| `jitter_ps` | total rms jitter, 10 kHz to 50 MHz, at the 100 MHz lock point |
| `jitter_reference_ps`, `jitter_pump_ps`, `jitter_filter_ps`, `jitter_divider_ps`, `jitter_osc_ps`, `jitter_output_ps` | each block's share, as in the table above |
| `osc_pn_1mhz_dbc` | the free-running oscillator's phase noise at 1 MHz, L(f) |
| `pump_on_ps` | time per cycle in which UP and DN are both on in lock |
| `noise_cpu_s` | CPU time of the simulations that ended during the noise stage, the model bench's static-offset runs beside it included |
| `model_cpu_s` | CPU time of every simulation that the bench had run by then |

The plot `phase_noise.png` in the bench's folder shows L(f) at the output by block. `make noise-plot` runs the bench at ss and copies it to `doc/plots/phase_noise_ss.png`.

## Results

These come from `signoff sim signoff/fogel.toml model --corner tt` (and `ff`, with `--out` folders of their own) and from `make noise-plot` at ss, on the schematics with the third inverse class-D core. The ss and ff runs ran side by side, then tt alone. The jitter rows are judged at ss, where the estimate is 0.30 ps against the specification's 1.5 ps and the stretch goal's 1.2 ps.

| Share of the jitter (fs rms) | tt | ss | ff |
|---|---|---|---|
| reference buffer | 14 | 26 | 9 |
| PFD and pump | 198 | 249 | 160 |
| filter | 89 | 85 | 86 |
| divider | 61 | 79 | 85 |
| oscillator | 114 | 122 | 134 |
| output buffer | 12 | 16 | 10 |
| total (`jitter_ps`) | 253 | 303 | 241 |

| Other figure | tt | ss | ff |
|---|---|---|---|
| band, lock vtune (V) | 9, 0.801 | 12, 0.991 | 4, 0.858 |
| ISF rms at tank A, tank B (rad/pC) | 0.516, 0.529 | 0.445, 0.448 | 0.620, 0.629 |
| ISF rms at tap A, tap B (rad/pC) | 0.221, 0.209 | 0.185, 0.182 | 0.264, 0.251 |
| ISF mean at tap A, tap B (rad/pC) | -0.006, -0.021 | -0.014, -0.012 | -0.017, -0.014 |
| free-running oscillator at 1 MHz (dBc/Hz) | -113.8 | -113.7 | -111.3 |
| on-time of UP and DN in lock (ps) | 274 | 373 | 207 |
| CPU time of the noise measurements (s) | 106 | 109 | 103 |
| CPU time of the whole model bench (s) | 717 | 607 | 637 |

The pump dominates at every corner. Its on-state noise, 15 to 18 pA/rtHz white with flicker below, reaches the output multiplied by N inside the loop's bandwidth. The oscillator's share is split about evenly between the switching devices and the tank's losses. The taps' mean sensitivity, which sets the switching devices' flicker upconversion, is small against the extraction's own error, so the free-running figure at 1 MHz is uncertain by a few dB (see Phase steps read across a miscounted cycle). The CPU times were taken while other jobs shared the machine. With the core before the third attempt the estimate was 0.26, 0.31 and 0.22 ps at tt, ss and ff.

![Phase noise by source at ss](../plots/phase_noise_ss.png)
