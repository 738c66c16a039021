# Loop start at the hot crossing

The loop bench's start run (`loop_start`) takes its operating point from the rest state of the loop's power-up,
with every node pinned by `.ic`, and it fails on any gmin or source stepping. At the hot crossing (ff, 125 C,
1.71 V, low R and C, the corner `ff_hot_low` of `benches/crossings.toml`) that operating point was reached only
through dynamic gmin stepping, so the bench stopped before its probes. The kit's varactor can overflow in its
cosh term while ngspice steps gmin, so such a start must converge directly.

## Cause

The start state left out every node with `#` in its name. That was meant for the body nodes that the transistor
model adds (`#body`, `#dbody`, `#sbody`), but it also dropped the inner nodes of the kit's standard cells (names
such as `a_27_47#`), 66 nodes in the detector, among them the latches of its four flip-flops. Newton's method
then had to find those latches' states from zero. At ff_hot_low the direct iteration needed 557 iterations
(found in a trial with `itl1` raised to 1000), against ngspice's default limit of 100, so ngspice turned to gmin
stepping. At tt it needed 32.

## Fix

The start state now pins the kit cells' inner nodes at their rest levels, and still leaves out the transistors'
body nodes, the varactors' charge nodes and the coils' inner nodes (commit 16fdb5a). The operating point then
takes 6 iterations at both ff_hot_low and tt. Pinning only the 48 nodes of the flip-flops gives 10 iterations at
ff_hot_low, and pinning only the other 18 cell nodes still needs gmin stepping. These counts come from 0.2 ns
start decks on the rest states of the runs below, with `rusage all`. No check was changed.

You can repeat the rest and start runs alone, without the model part of the bench, at any corner:

```
signoff sim benches/netlists.toml netlists --corner ff_hot_low
build/venv/bin/python benches/dev/loop_start_check.py FOLDER --band 5 --vtune 0.85 --trim 8
```

where FOLDER holds the corner's `header.spice` and `cells.spice` from `build/signoff/fogel.sim.netlists/spec/netlists/`.
The script prints the log lines that show how each operating point was found and the slow-node shifts that the
loop bench prints.

| Corner | Band, vtune, trim | Start state of 1c79dbe | Start state of 16fdb5a | Slow-node shifts with 16fdb5a (mV) |
|---|---|---|---|---|
| ff_hot_low | 5, 0.85 V, 8 | dynamic gmin stepping | direct | vgf -0.4, gap/gan -0.4, gbp/gbn -0.1, vba +0.7, ga_p/ga_n +1.1, vbb +0.6, gb_p/gb_n +1.1, vfilt +0.1 |
| tt | 9, 0.85 V, 8 | direct | direct | vgf -2.9, gap/gan/gbp/gbn -3.0, vba -0.3, ga_p/ga_n -0.3, vbb -0.5, gb_p/gb_n -0.4, vfilt -0.4 |
| ss | 12, 0.85 V, 8 | not run | direct | vgf -9.0, gap/gan -8.8, gbp -9.1, gbn -9.0, vba -0.4, ga_p/ga_n -0.7, vbb -0.5, gb_p/gb_n -0.8, vfilt -0.4 |
| ff | 4, 0.85 V, 8 | not run | direct | vgf +0.6, gap/gan/gbp/gbn +0.5, vba +0.1, ga_p +0.4, ga_n +0.3, vbb +0.0, gb_p/gb_n +0.3, vfilt +0.1 |

The 1c79dbe column was run with the rest and start runs already split out of `loop_bench` as in 16fdb5a, which
changes no deck. At tt that run read shifts within 0.2 mV of those above. Each corner took 2.2 to 5.4 CPU minutes.

## The bench at the hot crossing

`signoff sim benches/crossings.toml loop --corner ff_hot_low` was run twice.

On commit 16fdb5a it stopped in the filter fit of its own lock point ("filter fit ran cs to its bound"). The
bounded fit started the servo's sense branch at 200 kohm, while the AC data at ff_hot_low, tt and ff all fit
30.7 to 35.8 kohm there, outside the bound of a factor of 3. Commit d61fc0d starts that branch at 36 kohm and
2.2 pF, as the filter-fit change made beside this work does.

On commit d61fc0d the start converged directly ("Initial Transient Solution" with no stepping, and the same for
the probe and the closed loop) and the bench printed:

| Figure | Value |
|---|---|
| preset_v | 0.8487 V |
| band, trim | 6, 4 (search tried bands 8, 4, 6 and 7) |
| kvco_mhz_v | 217.3 |
| bw_mhz, pm_deg | 2.553, 57.05 (Icp 491 uA, Cvt 1203 fF, -3 dB 4.21 MHz, peaking 1.67 dB) |
| slow-node shifts | vgf -0.7, gap/gan -1.0, gbp/gbn -0.6, vba +0.8, ga_p/ga_n +1.3, vbb +0.8, gb_p +1.3, gb_n +1.4, vfilt -0.1 mV |
| held oscillator at the lock vtune | 3.20903 GHz at 0.8171 V, +0.274% from the bench's curve |
| probe 1 | 3.19953 GHz at 0.7765 V, -0.0148% from the target |
| probe_offset_pct | 0.2365 (own row probe_offset within 0.2%) |
| start_error_pct | -0.0148 |
| probe_drift_mhz_us | -4.43 (-7.90 MHz/us in all) |
| charge gains | 1.069 with UP longer, 0.956 with DN longer, static offset +4.22 ps |
| loop-gain ratio with the DC Icp from the first edge | 2.470, residual 5165% of the first error |

It then stopped: "the gain and offset fit did not converge". In the closed loop vtune rose from 0.78 to 1.64 V
within 30 ns of the hold release and stayed near the rail, because the divided clock rose only every 20 ns. A
30 ns rerun of the held probe deck that saved the divider's nodes showed why. The CML divide-by-2 does not toggle
at ff_hot_low: its outputs sit near 1.44 V with a few tens of millivolts between them, and the CMOS converter
after it gives about 0.8 GHz instead of 1.6 GHz. The divider bench at the same crossing fails in the same way
(`signoff sim benches/crossings.toml divider --corner ff_hot_low`: "the chain does not divide by 32 at the lower
limit of 2.5 GHz"). This looks like the balanced state of the design note "CML divider stuck in its balanced state",
with the latch's loop gain lowered by the heat and the low resistors. It was mended in the latches (design note on
the CML divider balanced at the hot crossing).

The loop bench now checks that the held run's divided clock rises once a reference period, within 1.5%, from 20
ns on, so a divider that divides by another ratio stops the bench with that reason before the closed loop. On the
held probe of the second run it reads 20.08 ns between edges, and a 60 ns held run at tt (band 9, vtune
0.85 V, from the rest state of the tt run above) passes it with edges 9.97 ns apart.

## The bench at the hot crossing with the mended divider

`signoff sim benches/crossings.toml loop --corner ff_hot_low` on commit cad8d18, with one ngspice thread, passed
the divided clock's check and ran through its closed loop in 33.8 CPU minutes:

| Figure | Value | Row |
|---|---|---|
| band, trim, lock vtune | 6, 7, 0.816 V (search tried bands 8, 4, 6 and 7) | |
| kvco_mhz_v, bw_mhz, pm_deg | 218.0, 2.89, 56.5 | |
| probe_offset_pct | +0.238 | probe_offset, within 0.2: missed |
| lock_error_ps | 19.20 (mean error over the last 20 cycles +18.31 ps) | lock_corners, at most 20: met |
| step_error_pct | 10.8 | model_agreement, at most 20: met |
| gain_ratio (from edge 3) | 1.222, fitted offset +21.5 ps | loop_gain_ratio, 0.9 to 1.1: missed |
| charge gains, static offset | 1.083 and 0.961, +1.63 ps | |
| c1_slope_mv_us | 5.11 | |
| power_mw | 27.9 | |

The lock error is almost all the fitted static offset of about 21 ps, which neither the pump's charge offset
(+1.6 ps) nor the detector's input skew (+2.3 ps) accounts for, as at ss in the sign-off run of c84b0c9 and at
the kit's sf corner in a review. The gain ratio and the probe offset miss here as at the sign-off corners. These
stand on the pending list with the loop's offset at the skewed corners and its gain away from CI's lock points.
