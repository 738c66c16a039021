# FOGEL

FOGEL is a 3.2 GHz integer-N clock multiplier IP in SKY130 at 1.8 V. It multiplies a 100 MHz reference by 32 to
give the transmit clock of a 6.4 Gb/s half-rate serializer, and it carries its own frequency monitor for built-in
self-test. Its oscillator is a dual-core, series-resonance-assisted LC oscillator with two asymmetric cores (coils
of about 2.0 and 1.72 nH) that are capacitively coupled. Switch S1 selects the even mode, switch S2 and the
coupling capacitor give the odd mode, and a 3-bit MIM bank trims within each mode, so 16 bands cover 3.12 to
3.28 GHz at every corner. The cores are voltage-fed from their own regulator and switch in inverse class-D: each
inner tap rests within a few tens of millivolts of ground for about 40% of the cycle.

```
ref_in ─▶ PFD ─▶ charge pump ─▶ 3rd-order filter ─▶ vtune ─▶ oscillator (core A ⟷ S1, S2, Cc ⟷ core B, bank)
 50 Ω      ▲          ▲ trim[3:0], preset, hold, replica servo                 │ centre-tap regulator
           │                                                                  │ core A tap buffer
           └── ÷16 TSPC ◀── CML→CMOS ◀── CML ÷2 ◀─────────────────────────────┤
                                                                              └─▶ CML→CMOS buffer ─▶ clk_p, clk_n
beta-multiplier bias with start-up ─▶ every analog block
rst_n, register port ─▶ logic (sequencer, band search, pump trim, lock detector, watchdog, monitor, registers)
```

## Results

All figures below come from one sign-off run, `make test` in a fresh clone with `../shared` beside it and an
empty HOME on 2026-12-21 (commit ee7a3f6), whose report is `build/signoff/fogel/report.json`. "Schematic" means a
transistor-level bench on the hand-written schematics with junction areas and estimated wire loads. "Model" means
the phase-domain model, fed by block simulations of those schematics made at the same corner in the same bench
run. No layout has been drawn or extracted yet.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 3.12 GHz | 2.912 | 2.801 | 3.025 | schematic, `osc` |
| Highest frequency (range_high) | at least 3.28 GHz | 3.472 | 3.349 | 3.606 | schematic, `osc` |
| Band overlap (band_overlap) | at least 1 code | 2.48 | 1.55 | 3.22 | schematic, `osc` |
| Device stress (device_stress) | at most 1.95 V | 1.871 | 1.772 | 1.944 | schematic, `osc` |
| Switching class (own row switching_class) | at least 0.35 of a period | 0.405 | 0.370 | 0.427 | schematic, `osc` |
| Mode errors (own row mode_errors) | at most 0 bands | 0 | 0 | 0 | schematic, `osc` |
| Tap-to-tank swing (own row series_resonance_taps) | at most 0.9 | 0.766 | 0.767 | 0.764 | schematic, `osc` |
| Least bandwidth after trim (bandwidth_min) | at least 1.8 MHz | 2.10 | 2.22 | 2.51 | model, `model` |
| Greatest bandwidth after trim (bandwidth_max) | at most 3.5 MHz | 2.99 | 2.53 | 3.06 | model, `model` |
| Phase margin (phase_margin) | at least 55 deg | 58.9 | 59.6 | 57.9 | model, `model` |
| Divider margin (divider_margin) | at least 10 % | 128 | 129 | 119 | schematic divider, `model` |
| Random jitter, 10 kHz to 50 MHz (jitter) | at most 1.5 ps at ss | 0.253 | 0.306 | 0.237 | estimate, `model` |
| Cold lock (cold_lock) | at most 20 us | 14.0 | 13.2 | 13.9 | model with the logic, `model` |
| Relock after a 0.5% step (relock_step) | at most 2 us | 0.85 | 1.17 | 0.60 | model with the logic, `model` |
| Relock after a 2 us dropout (relock_dropout) | at most 5 us | 1.07 | 1.32 | 0.94 | model with the logic, `model` |
| Searches started by step and dropout (relock_searches) | 0 | 0 | 0 | 0 | model with the logic, `model` |
| Reference spur (spur) | at most -42 dBc | -62.3 | -54.4 | -55.7 | schematic, `pump` |
| Static offset of detector and pump (own row pump_static_offset) | at most 5 ps | **7.9** | **6.8** | **8.2** | schematic, `pump` |
| Charge gain at +0.1 ns (own row pump_gain_up) | 0.8 to 1.25 | 1.004 | 1.040 | 0.964 | schematic, `pump` |
| Charge gain at -0.1 ns (own row pump_gain_down) | 0.8 to 1.25 | 0.877 | 0.873 | 0.900 | schematic, `pump` |
| Reference spur over 6 mismatch samples at tt (spur_mismatch) | at most -42 dBc | -62.0, worst of 6 samples (sample 3 from a later run, see below) | | | schematic, `pump` |
| Lock error, last 20 cycles (lock_typical, lock_corners) | at most 20 ps | 3.7 | **37.1** | 5.3 | schematic, `loop` |
| Model against transistors (model_agreement) | at most 20 % of the step | **21.7** | **20.9** | **30.4** | schematic and model, `loop` |
| Loop-gain ratio (own row loop_gain_ratio) | 0.9 to 1.1 | 0.954 | **0.830** | **0.714** | schematic and model, `loop` |
| Power of the locked loop (power) | at most 36 mW at tt | 28.1 | 27.8 | 25.0 | schematic, `loop` |
| Loop oscillator above the oscillator bench's curve (loop.probe_offset_pct) | figure only | +0.77% | +0.69% | +0.64% | schematic, `loop` |
| Supply spur, 20 mVpp at 5 MHz (supply_spur, stretch) | at most -50 dBc | **-37.4** | **-38.9** | **-40.2** | schematic, `osc` |
| Inter-core phase (core_phase, stretch) | at most 10 deg | 0.69 | 1.17 | 0.47 | schematic, `osc` |
| Bias current, least and greatest (own rows bias_current_low, bias_current_high) | 15 to 25 uA | 20.10, 20.21 | 19.89, 20.01 | 19.33, 19.42 | schematic, `bias` |
| Logic bench failures, monitor rows, outside band, reset unknowns | 0, 0, 0, at least 1, 0 | 0, 0, 0, 4, 0 | | | RTL in Icarus around the model, `logic` |
| Flow rows | | not run yet | | | pending |

Figures in bold miss their limit. Every one of them stands on the pending list `signoff/pending` with its reason,
together with every part that is not built yet. Stretch rows are printed and gate nothing. The own rows of the
detector and the bias hold at every corner: the detector's lock window and dead zone, and the bias start-up and
current.

What the table shows, in short:

- The cores switch in inverse class-D at every corner, after the third recorded attempt: the pairs' gates are
  coupled from the outer ends, R_G is small, and tap capacitors tune the common mode near 2 f0. Range, overlap
  and stress hold, with 6 mV of stress margin at ff.
- The oscillator now settles after enable through copies of its slow bias nodes' drivers, and the sequencer
  waits 128 reference cycles before the search, which adds about 1.1 us to a cold lock.
- The bias holds 15.8 to 23.7 uA at every corner and at the four crossings of the ranges, because the beta
  multiplier's resistor is now n diffusion in the source of a PMOS pair near weak inversion.
- The preset level tracks the bands' centre over the corners, and the trim table is chosen over every corner and
  reference that uses each band, so every bandwidth lies inside 1.8 to 3.5 MHz.
- The logic's search, pump trim, lock detector, watchdog, monitor and registers are built, and its bench passes
  every check. Cold lock and relock, with the logic itself in the loop, meet their rows at every corner.
- The jitter estimate is 0.25 to 0.31 ps, dominated by the detector and pump. An earlier figure of 7.4 ps at ss
  came from one kick of the impulse-sensitivity run read across a miscounted cycle.
- The pump's static offset is 7 to 8 ps against the 5 ps own row. Three attempts after the replica servo are
  recorded in the design note on the pump's source knee, and none was taken.
- The transistor loop runs at every corner. Its deck starts from a seed operating point (`make loop-seed`)
  that converges directly at every corner, the slow bias nodes start at their oscillating levels, and up to three
  probes hold vtune where the oscillator runs within 0.02% of 3.2 GHz before the phase error is applied. It locks
  to 3.7 ps at tt and 5.3 ps at ff, but settles near -37 ps at ss, and the loop-gain ratio misses at ss and ff.
  The loop's oscillator runs 0.64 to 0.77% above the oscillator bench's curve, so the model bench reads Kvco at a
  vtune 0.08 to 0.16 V above the one where the loop locks. The cause is that the oscillator bench holds vtune
  with an ideal source, while in the loop the filter's small C3 leaves about 90 mV of the varactors' ripple at
  twice the carrier on vtune (the design note on the loop oscillator's offset). The pending list gives this and
  the other causes found so far.

The benches print their own CPU time in the same run:

| Bench | tt | ss | ff |
|---|---|---|---|
| `osc` | 36.1 min | 34.7 min | 36.3 min |
| `model` (with lock times and noise) | 19.5 min | 18.7 min | 19.3 min |
| `pump` | 7.0 min (five mismatch samples 6.5 to 8.0 min each) | 6.4 min | 8.3 min |
| `loop`, transistor runs | 33.0 min | 30.6 min | 31.9 min |
| `logic` | 0.9 min, once | | |

The run took about 73 minutes of wall time for its checks on 8 cores and ended SIGNOFF FAIL, not OPEN,
because mismatch sample 3 of the pump bench gave no figure: one oscillator deck of its band search needed gmin
stepping for its operating point. The oscillator decks now allow more Newton iterations, and a later run of the
pump bench alone (`signoff sim signoff/fogel.toml pump --corner tt --samples 3`, the same draws) gave sample 3 a
spur of -62.0 dBc and a static offset of 11.5 ps; the whole sign-off run has not been repeated with that change
(the design note on the operating point of a mismatch sample). The oscillator and model benches took 24 and 13 CPU minutes a corner in the run of
c7d9d71. Since then the oscillator has gained its settling copies, and in this run the benches of all corners
ran side by side with the pump's mismatch samples, more processes than the 8 cores; which share of the rise each
of these accounts for was not measured.

![Tuning curves at tt](doc/plots/osc_tuning.png)

![Lock transient at tt](doc/plots/loop_lock_tt.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The plots come from the same sign-off run (`make plots` and `make noise-plot` make them again from `signoff sim`
runs).

## How it works

The reference passes through the detector's input buffer to a tristate phase-frequency detector built of kit
flip-flops, whose reset is delayed to close the dead zone. A current-steering charge pump drives a third-order
passive filter of res_high_po and cap_mim_m3_1. A replica of one sixteenth of both pump paths and a servo amplifier
with NMOS and PMOS input pairs set the DN current equal to the UP current at the present vtune, and a dump follower
keeps the idle branches at the output's level. The pump's unit current is set by a fraction of the supply across
a resistor of R1's kind, so the product Icp R1, and with it the loop bandwidth, moves only with the supply. A 4-bit
trim sets Icp = I0 (1 + code/16), with I0 about 350 uA, and the code of each band comes from the logic's reset
table in `rtl/fogel_pkg.sv`. The preset switch is a T-switch whose midpoint is parked on the dump node outside
preset, so no off device leaks into vtune. The filter drives vtune, which tunes MOS varactors that are AC-coupled
to the tank's outer ends. Its shunt capacitance sits at vtune (C3 1.1 pF behind R3 of 200 ohm, with C2 of 0.1 pF
at the pump node), because the varactors draw a current at twice the carrier, and the ripple it leaves on vtune
raises the frequency. The varactors' n-wells are simulated on vtune.

The oscillator's switching pairs sit on the coils' inner taps and the tank capacitance on the outer ends, so the
devices' capacitance, which moves with the supply, loads a higher-order resonance rather than the fundamental.
A regulator (`osc_reg`) holds both centre taps at about 0.175 V, with 40 pF at each tap for the second-harmonic
current. The pairs' gates are AC-coupled from the opposite outer ends and biased from a threshold replica, and
MIM capacitors from each tap to ground tune the taps' common mode near twice the carrier, so that the free tap
can rise as the on device holds the other at ground. The taps peak at about 2.2 times Vct rather than the ideal
pi times Vct, because the coils' common-mode branch has a Q of about 7 at 2 f0. For about 0.5 us after enable, copies built
from the same unit devices drive the regulator's reference, the varactor biases and the gate bias to their
levels, so the frequency is within 0.1% about 0.5 us after enable. Ground-isolating resistors and
long channels hold down flicker upconversion. Core A feeds a CML tap buffer, and a dummy on core B
keeps the loads equal. A CML divide-by-2, a CML-to-CMOS converter and four TSPC stages divide by 32. A small driver
(`div_drive`) after the last stage gives the divided clock an edge that costs the detector's input buffer the same
delay as the reference's edge, so the detector decides where the phase is read. A second
converter drives the serializer's input load (per side, the inputs of two sky130_fd_sc_hd__clkinv_8 and 30 fF of
wire), which every bench feeds from a supply of its own, outside the IP's power.

The logic in `rtl/` runs in the reference domain. After reset it enables the bias and the oscillator, presets
vtune to the bands' centre, and searches {mode, bank} by counting divided-clock edges over 256 reference cycles
with a Gray counter in the divided-clock domain. It then loads the band's pump trim, closes the loop and waits for
lock, which it declares after 64 cycles without the detector's `early` flag. A watchdog on the divided clock
holds the pump through a reference dropout, and a monitor counts the divided clock over 1024 reference cycles and
flags an error of more than 6 counts. The Control logic page of the documentation (`doc/logic.md`) gives the
registers, the start-up sequence and the clock-domain crossing.

## The model and where its parameters come from

The `model` bench measures every parameter at the corner it judges, where the loop uses it:

| Parameter | Where it is measured |
|---|---|
| band search | the 16 bands' frequencies at the measured preset level, searched as the hardware does |
| Kvco | the local slope of the chosen band's tuning curve (ten points, 0.4 to 1.3 V) at its lock vtune |
| vtune load | the chosen band, oscillating at its lock vtune |
| Icp | the trim code that the logic's table holds for the band, at the lock vtune |
| filter | an AC run of the pump and the filter together, fitted with R1, C1, C2, R3, C3 and the servo's sense branch |
| preset | the pump's preset level into the filter, which tracks the bands' centre over the corners |
| cold lock and relock | the logic itself in Icarus, through cocotb, around a loop plant fed by the measurements above |
| jitter | `.noise` of each block at its bias points and the oscillator's impulse sensitivity from 40 charge kicks, through the loop's transfer functions from 10 kHz to 50 MHz |

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The design note on the noise model says what it includes and
leaves out. Bandwidth is the open-loop unity-gain crossover, with its phase margin. The bench also prints the closed-loop
-3 dB bandwidth and its peaking. The `loop` bench starts the whole transistor deck from a seed operating point, settles its bias nodes at rest
with the pump on hold, and measures how far the oscillator's start pulls its slow bias nodes. Up to three held
probes then start with those nodes at their oscillating levels and move vtune until the oscillator runs within
0.02% of N times the reference, and the bench moves the oscillator bench's curve onto that point. The closed
loop starts from the last probe's state with a 0.3 ns phase error at a divided edge, and the model starts from
the filter's node voltages that the transistors show there, averaged over eight oscillator cycles. The bench fits
the ratio of loop gains that brings the model onto the transistor
trajectory (row loop_gain_ratio, 0.9 to 1.1).

## Getting started

You need the tools of this machine (ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3.11) and the project's
sign-off command, `signoff`, which judges every figure against the locked limits in `signoff/fogel.limits.toml`.
Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is on the pending list `signoff/pending`.

Run the closed loop on transistors at the typical corner, which prints its lock figures:

    make loop

Run the tests (the unit tests of the model and measurement code, then the whole sign-off run at every corner):

    make test

Both commands create the Python environment in `build/venv` on first use, from `requirements.txt`.

Other targets run one part while you work:

| Target | What it runs |
|---|---|
| `make osc`, `make model`, `make pump` | one bench at tt (`CORNER=ss` or `ff` for another corner) |
| `make pfd-window` | the detector's lock window with errors of plus and minus 0.3 and 0.7 ns at every corner |
| `signoff sim signoff/fogel.toml pfd_skew --corner ss` | the detector's input skew with the reference through 50 ohm and the divided clock from its driver, in about 30 s |
| `make tables` | gm/ID and inverter-delay tables swept from the kit's devices into `build/tables` |
| `make plots` | the tuning-curve and lock-transient plots in `doc/plots` |
| `make trim-table` | the logic's trim table `rtl/fogel_pkg.sv`, chosen by `benches/trim_table.py` over every corner and reference that uses each band |
| `make logic`, `make lint` | the logic's cocotb bench and reset test in Icarus, and its lint in Verilator and Yosys |
| `make noise-plot` | the phase noise by source at ss in `doc/plots` |
| `make crossings` | the shortest bench of each block at ss cold, ff hot at 1.71 V and tt with high and low R and C, outside CI |
| `make start-state` | the oscillator bench's start state `benches/osc_nodeset.sp`, from its tt operating point |
| `make loop-seed` | the loop deck's seed operating point `benches/loop_seed.sp`, from the loop's tt operating point |

Run `make trim-table`, `make start-state` and `make loop-seed` again after a change to the oscillator, the bank,
the bias or the pump. The oscillator bench fails when one of its decks needs gmin or source stepping, which is what a stale start state
shows.

The development decks in `benches/dev/` close the loop on behavioural blocks and swap transistor blocks in one at
a time. They read the corner's model header from `build/dev/`, which `make dev-headers` writes. A sign-off run
does not need them. `benches/dev/osc_variant.py` runs one band of the oscillator bench with variant cell files, as
used for the class-D trials in the design notes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the levels above them in `circuits/top/` |
| `benches/` | ngspice decks and bench scripts, and the development decks in `benches/dev/` |
| `model/` | the phase-domain model and the measurement code |
| `rtl/` | the control logic, and its package with the pump trim table |
| `tb/` | the logic's cocotb bench and its reset test |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests, and the logic bench's cases in `tests/cases/` |
