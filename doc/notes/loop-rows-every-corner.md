# The loop's rows at every corner

The loop bench was run once at tt, ss, ff and sf on commit c229b75, each corner alone with `signoff sim signoff/fogel.toml loop --corner C --samples 0` (sf from `benches/process_corners.toml`), and `make mismatch` ran its two samples at tt on the same commit. That commit has two changes against the sign-off run of 64fc159. The pump's charge gains are taken with the oscillator's current at twice the carrier drawn from vtune (design note on the oscillator's current at twice the carrier, at the pump), and the rest state from the 6 us power-up takes the varactor bias dividers' DC level.

## The varactor bias at the end of the power-up

Each varactor bias divider has a time constant of about 2 us with its 8 pF and the coupling capacitors behind the gate resistors, so the power-up leaves it short. The loop bench now runs a deck of each divider's own two resistors at the rest state's supply and tap and moves vba, vbb, the varactor gates and their resistors' inner nodes to that level. The power-up had left the bias 20.8 mV short at tt, 28.1 mV at ss, 12.9 mV at ff and 24.5 mV at sf. The oscillator bench starts every run from its DC operating point, so before this correction the loop's varactors sat at another bias than the bench's, and the loop ran above the bench's curve.

## Results

| Figure | tt | ss | ff | sf | limit |
|---|---|---|---|---|---|
| probe offset (%) | +0.176 | **+0.247** | +0.194 | +0.153 | -0.2 to 0.2 |
| probe offset in the sign-off run of 64fc159 (%) | +0.293 | +0.377 | +0.265 | | |
| lock error (ps) | 7.4 | **40.6** | 13.1 | **43.1** | 20 |
| loop-gain ratio | **1.158** | 1.047 | **1.220** | **1.185** | 0.9 to 1.1 |
| model agreement (%) | 5.3 | 12.7 | 12.1 | 14.6 | 20 |
| fitted offset (ps) | +2.8 | -24.4 | +17.7 | -37.8 | |
| pump's charge offset at the held vtune (ps) | -2.8 | +2.3 | -0.1 | -18.1 | |
| charge gains, UP and DN longer | 1.022, 0.890 | 1.014, 0.869 | 0.975, 0.911 | 0.990, 0.860 | |
| C1's slope over the last cycles (mV/us) | -0.43 | -4.00 | -3.12 | +3.47 | |
| power (mW) | 28.1 | 27.3 | 25.8 | 27.1 | 36 |
| CPU time (min) | 32.4 | 36.3 | 38.2 | 37.7 | |

The divider correction took the probe offset under its limit at tt and ff and cut it at ss, where the rest of it is the oscillator bench's own measuring window. A 300 ns run of the bench's deck at ss (band 12, 0.809 V) reads 3.20028 GHz over 8 to 12 ns and 3.20205 to 3.20236 GHz from 20 ns on, while the centre tap moves from 0.213 to 0.198 V. The bench's curve therefore reads about 0.06% low.

The lock error at ss grew from 33.0 to 40.6 ps with the lock vtune moving from 0.736 to 0.759 V. The last 20 cycles sit at -38.3 ps with DN 44 ps wider than UP at the pump's inputs, which the pump bench's charge offset (+2.3 ps) does not explain. The same holds at sf. The cause was device bypass in the running loop decks, which moved the pump's charge between pulses, not the circuit; every loop figure in this note comes from decks with bypass, and the design note on device bypass in the loop decks gives the figures without it.

## Mismatch at tt

| Sample (seed 7) | lock error (ps) | charge offset (ps) | fitted offset (ps) | gain ratio | probe offset (%) |
|---|---|---|---|---|---|
| 1 | **25.9** | -35.2 | -14.6 | 1.232 | +0.275 |
| 2 | 11.9 | +8.9 | -3.1 | 1.183 | +0.048 |

Sample 1 misses the 20 ps aimed at. The main pump's current sources and steering pair were not resized in this change.

## Not run

The loop bench at 97.5 and 102.5 MHz (`make loop-references`) was not run.
