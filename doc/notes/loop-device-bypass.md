# Device bypass in the loop decks

The transistor loop decks of the `loop` bench ran with `.option method=trap klu bypass=1` at ngspice's default
tolerances. Device bypass keeps a device's last evaluation while its terminal voltages move by less than the
tolerance. Between pulses the pump's out cascodes carry the slow tails of their source nodes (uco and dco), which
creep for the whole reference period, so bypass froze those tails and moved the pump's net charge by about 15 fC a
cycle at ss. The loop then locked with some 38 ps of phase error that no block bench showed. The running loop decks
(held probes and the closed loop) now leave bypass off. The rest run keeps it, because without it the varactor
model's cosh overflowed in the power-up at ss, and that run's state only seeds the runs that follow.

## Failure

At ss the loop bench read a lock error of 40.6 ps (commit c229b75), with the last 20 cycles at -38 ps and the DN
pulse 44 ps wider than the UP pulse at the pump's inputs. The pump bench's charge deck at the loop's vtune and trim
put the zero-charge point at +2.3 ps.

## Cause

The runs below were made on a scratch copy of commit aac9de4 at ss (band 12, trim 13, vtune 0.759 V). The closed
loop deck took 0 V sources between the pump and the filter, between the filter and the oscillator's vtune, and in
series with each out cascode, the preset switch and the servo's sense resistor.

| Closed loop at ss, last 20 cycles | Figure |
|---|---|
| phase error at the pins | -37.6 ps |
| DN width less UP width at the pump's inputs | +43.7 ps |
| net charge from the pump per cycle | -0.4 fC |
| net charge into the oscillator's vtune per cycle | +0.35 fC |
| C1's change per cycle | -0.012 mV |

The loop was settled, so the pump gave no net charge with DN 44 ps the wider. The oscillator drew nothing, and
neither the pump's bias from the bias block nor a bias of 15 or 25 uA in the charge deck moved the deck's charge at
zero error by more than 0.01 fC. The charge deck held at -40 ps gave -21.6 fC a cycle. Averaged over the same
cycle, the loop's pump and the deck's delivered the same charge while the pulses were on (-23.1 and -23.1 fC
between 0.6 and 2 ns after the reference edge), but the loop's pump then put +20.1 fC into the filter between
pulses against the deck's +3.6 fC. The source nodes of the cascodes followed the same waveforms in both, within a
few millivolts, so the extra charge came from the simulation rather than the circuit.

The charge deck was then run again at -40 ps with the loop deck's options:

| Options of the charge deck | Net charge per cycle |
|---|---|
| `reltol=1e-4`, as the pump bench runs it | -21.6 fC |
| `method=trap klu bypass=1`, as the loop decks ran | -6.1 to -9.0 fC |
| `reltol=1e-4 method=trap klu bypass=1` | -21.5 fC |
| `method=trap klu` | -21.6 fC |

Bypass at the default tolerance alone moves the charge. The closed loop deck of the same start state without bypass
locked with -1.6 ps over its last 20 cycles and DN 1.0 ps narrower than UP, and the oscillator drew 0.15 fC a cycle
from vtune. That run took 41 CPU minutes. Without bypass the oscillator bench's band 12 ramp at ss reads 0.014%
higher and its slope within 1.7%, so the oscillator bench keeps its own bypass.

## Fix

The held and closed loop decks run with `method=trap klu` and no bypass. The model bench now measures the
detector and pump's static offset with the pump bench's charge deck at the lock vtune and trim code of its 100 MHz
row, with the oscillator's current at twice the carrier, and the plant of the cold-lock and relock runs settles at
that offset. Before, the plant had no static offset at all.

## Results

`signoff sim signoff/fogel.toml loop --corner C` and the model bench, one run a corner (sf and fs from
`benches/process_corners.toml`), on the code of commit cecfbca, run on its working tree before it was committed,
with every bench of this table running side by side, so the CPU times are those of a crowded machine.

| Figure | tt | ss | ff | fs | sf | limit |
|---|---|---|---|---|---|---|
| lock error (ps) | 10.0 | 10.2 | 2.3 | 7.4 | **24.3** | 20 |
| model agreement (%) | 4.8 | 5.2 | 5.1 | 5.6 | 5.1 | 20 |
| loop-gain ratio from the third edge | **1.153** | **1.111** | **1.234** | **1.228** | **1.158** | 0.9 to 1.1 |
| loop-gain ratio from the first edge | 1.062 | 1.027 | 1.116 | 1.126 | 1.084 | |
| fitted offset (ps) | +0.5 | +1.4 | +4.0 | +12.6 | -14.2 | |
| pump's charge offset at the held vtune (ps) | -2.9 | +2.4 | -0.1 | +9.1 | -18.2 | |
| probe offset (%) | +0.182 | **+0.261** | +0.196 | +0.171 | +0.156 | -0.2 to 0.2 |
| power (mW) | 27.7 | 27.2 | 25.6 | 28.9 | 26.5 | 36 at tt |
| CPU time (min) | 73.0 | 74.0 | 71.2 | 69.4 | 79.0 | |
| model's static offset (ps) | -3.2 | +1.5 | -0.4 | +8.9 | -18.6 | |
| cold lock (us) | 14.00 | 14.22 | 14.27 | 14.75 | **43.64** | 20 |
| relock after the step (us) | 0.77 | 1.21 | 0.57 | 0.96 | 1.78 | 2 |
| relock after the dropout (us) | 1.19 | 1.43 | 1.77 | 1.81 | 2.01 | 5 |

The fitted offset and the pump's charge offset now agree within 4.1 ps at tt, ss, ff and sf and within 3.5 ps at
fs. At sf the loop's error is the pump's own static offset, -18.2 ps in its charge deck, and the model's cold lock
then waits 43.64 us for an error under 20 ps; that offset stands on the pump_static_offset row. The loop-gain ratio
from the third edge misses at every corner. At ss it read 1.047 with bypass, which had also changed the pump's
charge there, so that figure was not a measurement of the circuit. Its cause is open.

The same commit at the crossings of the ranges (`benches/crossings.toml`) and over `make mismatch`:

| Loop bench | lock error (ps) | gain ratio | fitted offset (ps) | charge offset (ps) | probe offset (%) | CPU time (min) |
|---|---|---|---|---|---|---|
| ff_hot_low | 2.0 | **1.190** | +5.7 | +0.8 | **+0.202** | 64.7 |
| tt_rc_high | 14.1 | **1.148** | -3.7 | -6.5 | +0.138 | 70.4 |
| tt_rc_low | 4.7 | **1.151** | +3.7 | +1.5 | +0.166 | 67.9 |
| tt, mismatch sample 1 (seed 7) | **30.6** | **1.193** | -19.2 | -35.2 | **+0.279** | 69.4 |
| tt, mismatch sample 2 (seed 7) | 14.1 | **1.177** | -5.0 | +8.8 | +0.055 | 61.8 |

At ss_cold the loop bench stopped in its rest run, 1.31 us into the power-up, where a varactor's charge term
overflowed its cosh and the time step collapsed. That rest deck keeps device bypass and is the one of the commits
before, so ss_cold has no loop figure. Sample 1's error is its pump's own offset under mismatch. In both samples the charge deck's offset and the fitted offset disagree by 14 to 16 ps; whether the two decks draw the same mismatch for the pump was not checked. With bypass, at
ff_hot_low on commit cad8d18, the loop had locked with 19.2 ps, most of it a fitted offset of +21.5 ps.

The model bench at the four crossings on the same commit:

| Model bench | static offset (ps) | cold lock (us) | relock after the step (us) | relock after the dropout (us) | crossover (MHz) | margin (deg) |
|---|---|---|---|---|---|---|
| ss_cold | -11.6 | **27.99** | **19.90**, not settled | **29.85**, not settled | **1.73** to 2.70 | 58.4 |
| ff_hot_low | +0.4 | 13.40 | 0.64 | 0.93 | 2.40 to 3.23 | 55.6 |
| tt_rc_high | -6.8 | 13.59 | 0.95 | 1.75 | 2.60 to 2.96 | 57.0 |
| tt_rc_low | +1.2 | 14.13 | 0.62 | 1.48 | 2.50 to 2.93 | 57.3 |

At ss_cold the logic's search ends on band 11 for 100 MHz, whose flat top holds 3.2 GHz, and the loop loses lock
there; that and the 1.73 MHz crossover at 97.5 MHz come from the preset above the varactors' steep middle at that
crossing, not from the offset.
