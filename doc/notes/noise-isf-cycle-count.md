# Phase steps read across a miscounted cycle

With the third inverse class-D core the model bench's jitter estimate at ss read 7.44 ps, almost all of it through tap A's impulse sensitivity (25.5 rad/pC rms, mean 10.1 rad/pC). The kick transient was run again alone from the bench's ss folder with `benches/dev/isf_run.py`. Thirty-nine of its forty kicks moved the phase by 0.1 to 13 mrad. One, at tap A at 92.77 ns, read 2.80 rad, although the edges around it ran evenly at 312.18 ps within 0.5 ps.

## Cause

The extraction numbered each edge by rounding its distance from the kick to whole periods of the nominal 312.5 ps, while the oscillator ran at 312.18 ps, 0.1% fast. The lock vtune comes from a tuning curve taken with a vtune ramp, which reads about 0.12% low against a static run (see The loop's oscillator against the oscillator bench's curve). That kick sat about half a cycle from the edges. Over the 4.5 cycles back to the first edge of its window the error grew to 1.4 ps, enough to carry one edge across the rounding boundary, so two edges of one window were given counts that skipped a cycle and the line fit returned most of a cycle as the step. One such step among a site's ten kicks is enough for the third-harmonic fit to read 25 rad/pC. The tt figure of the same sign-off run (6.0 rad/pC at core B's tank site) was not rerun.

Two more faults of the extraction showed up on the way.

- The period falls by 0.1% in the first 6 ns after the start from rest (312.43 ps at 8 ns, 312.13 ps at 14 ns) while the regulator settles, and the first kicks came at 10 ns. One common period fitted across the windows on either side of a kick takes a drift's curvature as a step. A synthetic oscillator whose period settles by 1% over 40 cycles reads up to 20 mrad that way, ten times a kick's step.
- Every kick pulse advances the phase by itself. Pulses of no charge read +0.30 to +0.86 mrad at ss, against 6.5 mrad rms for the kicks. The likely cause is the time step, which ngspice cuts at a pulse's corners, while the trapezoidal rule runs the tank slow by (2 pi f h)²/12 (0.13% at 6.25 ps) only while the step is long. With every kick of one sign this added about 0.03 rad/pC to the mean of each site's sensitivity, which is the figure that sets the upconversion of flicker noise.

## Fix

- Edges are counted by index, and the run fails when an interval between edges is more than 25% off the median.
- All settled edges are fitted at once by a cubic spline in the edge count (a knot at every slot) for the oscillator's own drift, and by one step at each slot. The phase of a kick is taken against the fitted edge before it.
- The kicks start at 18 ns, once the regulator has settled.
- The kicks of each site alternate in sign, and every ninth slot carries a pulse of no charge. Each site is fitted with the kick's sign as one more column, so a step common to kicks of either sign stays out of the curve.
- A site's ten kicks follow each other in consecutive slots. With the sites interleaved, a site's kicks were 32 cycles apart, and at ff, where the oscillator ran 0.2% off the nominal period, its phases fell on five values, each kicked with one sign. The sign column then stood in for the third harmonic, and the check of the common step stopped the bench (tank A's kicks shared 27.5 mrad against 23.3 mrad rms of their own).
- The run fails when the phase strays from the drift fit, when the empty slots' steps spread, when a site's common step differs from the empty pulses' step, when a site's kicks scatter about its curve, or when a tap site's sensitivity is mostly a constant. The limits are listed in Noise model and jitter estimate, section Oscillator.

The tests build synthetic edge lists with a known sensitivity and a drift that settles by 0.4% over 60 cycles, and recover the sensitivity within 2% of its peak. With four sites, a plan 0.1% or 0.3% off the oscillator's period, a step of 0.6 mrad at every pulse and 1 fs of noise on the edges, every site comes out within 3% (the interleaved plan misses by more at 0.3%). With the plan 0.2% the other way a site's phases bunch into 0.84 cycle, and the tap sites come out only within about 6.5% of their peak. Drift alone reads no step above 0.01 mrad and fails as a run whose kicks did not reach the tank. A phase jump at an empty slot, a drift with kinks, a site whose steps ignore the kick's sign, a step shared by one site's kicks alone, a constant sensitivity, and missing, extra, unordered or garbled edges and records each fail.

## Result

The model bench at ss (`make noise-plot`, which runs `signoff sim signoff/fogel.toml model --corner ss`) now reads, at the same lock point (band 12 at 0.991 V):

| Site | rms (rad/pC) | mean (rad/pC) | scatter about the curve (of rms) | step common to either sign (mrad) |
|---|---|---|---|---|
| tank A | 0.445 | 0 | 0.03 | +0.31 |
| tank B | 0.448 | 0 | 0.03 | +0.43 |
| tap A | 0.185 | -0.014 | 0.05 | +0.44 |
| tap B | 0.182 | -0.012 | 0.06 | +0.66 |

The kicked steps are 6.92 mrad rms, the drift fit leaves 0.044 mrad rms, and the pulses of no charge read -0.04 to +1.48 mrad (mean 0.61 mrad). The pulses of no charge reproduce the kicks' common step only in part, so the check compares each site's common step with their mean and not with zero. The kick transient alone takes about 92 CPU seconds, against 77 s before, because of the later start and the five added slots.

The taps' mean sensitivity, which sets the switching devices' flicker upconversion, is small against the extraction's own error. A run with the sites interleaved read -0.017 and -0.031 rad/pC at tap A and tap B, and the free-running oscillator at 1 MHz moved from -110.4 to -113.7 dBc/Hz between the two runs, while the oscillator's share of the jitter moved from 149 to 122 fs. The jitter figures are given in Noise model and jitter estimate, section Results.
