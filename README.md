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

All figures below come from one sign-off run, `.ci/run` (which runs `make test`) in a fresh clone of commit
b3f7089 with `../shared` beside it and an empty HOME on 2026-12-21, whose report is
`build/signoff/fogel/report.json`. The commits after it change only the README, the pending list, the design
review, the notes and the plots. "Schematic" means a transistor-level bench on the hand-written schematics with
junction areas and estimated wire loads. "Model" means the phase-domain model, fed by block simulations of those
schematics made at the same corner in the same bench run. No layout has been drawn or extracted yet.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 3.12 GHz | 2.915 | 2.802 | 3.027 | schematic, `osc` |
| Highest frequency (range_high) | at least 3.28 GHz | 3.476 | 3.352 | 3.610 | schematic, `osc` |
| Band overlap (band_overlap) | at least 1 code | 2.36 | 1.48 | 2.96 | schematic, `osc` |
| Device stress (device_stress) | at most 1.95 V | 1.871 | 1.773 | 1.945 | schematic, `osc` |
| Switching class (own row switching_class) | at least 0.35 of a period | 0.401 | 0.367 | 0.422 | schematic, `osc` |
| Mode errors (own row mode_errors) | at most 0 bands | 0 | 0 | 0 | schematic, `osc` |
| Tap-to-tank swing (own row series_resonance_taps) | at most 0.9 | 0.766 | 0.766 | 0.765 | schematic, `osc` |
| Least bandwidth after trim (bandwidth_min) | at least 1.8 MHz | 2.25 | 2.29 | 2.67 | model, `model` |
| Greatest bandwidth after trim (bandwidth_max) | at most 3.5 MHz | 3.06 | 2.61 | 3.18 | model, `model` |
| Phase margin (phase_margin) | at least 55 deg | 58.0 | 58.4 | 57.1 | model, `model` |
| Divider margin (divider_margin) | at least 10 % | 128 | 128 | 119 | schematic divider, `model` |
| Random jitter, 10 kHz to 50 MHz (jitter) | at most 1.5 ps at ss | 0.235 | 0.310 | 0.233 | estimate, `model` |
| Cold lock (cold_lock) | at most 20 us | 14.3 | 14.6 | 13.6 | model with the logic, `model` |
| Relock after a 0.5% step (relock_step) | at most 2 us | 0.85 | 1.15 | 0.60 | model with the logic, `model` |
| Relock after a 2 us dropout (relock_dropout) | at most 5 us | 1.36 | 2.31 | 1.00 | model with the logic, `model` |
| Searches started by step and dropout (relock_searches) | 0 | 0 | 0 | 0 | model with the logic, `model` |
| Reference spur (spur) | at most -42 dBc | -65.6 | -54.8 | -56.5 | schematic, `pump` |
| Static offset of detector and pump (own row pump_static_offset) | at most 5 ps | **8.0** | **7.0** | **7.4** | schematic, `pump` |
| Charge gain at +0.1 ns (own row pump_gain_up) | 0.8 to 1.25 | 1.020 | 1.039 | 0.951 | schematic, `pump` |
| Charge gain at -0.1 ns (own row pump_gain_down) | 0.8 to 1.25 | 0.876 | 0.899 | 0.898 | schematic, `pump` |
| Idle pump's current into vtune at 0.85 V (own row pump_idle_current) | at most 20 nA | 0.005 | -2.47 | 0.0005 | schematic, `pump` |
| Reference spur over 6 mismatch samples at tt (spur_mismatch) | at most -42 dBc | -64.3, worst of 6 samples | | | schematic, `pump` |
| Lock error, last 20 cycles (lock_typical, lock_corners) | at most 20 ps | 8.8 | 18.1 | 10.6 | schematic, `loop` |
| Model against transistors (model_agreement) | at most 20 % of the step | **24.2** | 17.8 | **25.0** | schematic and model, `loop` |
| Loop-gain ratio from the third edge (own row loop_gain_ratio) | 0.9 to 1.1 | 1.054 | 1.038 | 1.046 | schematic and model, `loop` |
| Loop-gain ratio from the first edge (loop.gain_ratio_first_edge) | figure only | 0.804 | 0.831 | 0.777 | schematic and model, `loop` |
| Loop's oscillator against the oscillator bench's curve (own row probe_offset) | within 0.2% | +0.133% | +0.132% | +0.141% | schematic, `loop` |
| C1's slope over the last 20 cycles (loop.c1_slope_mv_us) | figure only | +4.17 | -8.42 | +2.18 | schematic, `loop` |
| Detector's input skew in the loop (loop.pfd_skew_ps) | figure only | +2.0 | -3.2 | +4.1 | schematic, `loop` |
| Detector's input skew (own row pfd_input_skew) | within 5 ps | +2.0 | -3.1 | +4.2 | schematic, `pfd_skew` |
| Power of the locked loop (power) | at most 36 mW at tt | 27.5 | 27.5 | 24.9 | schematic, `loop` |
| Supply spur, 20 mVpp at 5 MHz (supply_spur, stretch) | at most -50 dBc | **-42.5** | **-39.4** | **-42.5** | schematic, `osc` |
| Inter-core phase (core_phase, stretch) | at most 10 deg | 0.70 | 1.18 | 0.47 | schematic, `osc` |
| Output duty cycle (duty_cycle, stretch) | 47 to 53 % | 50.0 | 50.0 | 50.0 | schematic, `loop` |
| Logic bench failures, monitor rows, outside band, reset unknowns | 0, 0, 0, at least 1, 0 | 0, 0, 0, 4, 0 (65 runs) | | | RTL in Icarus around the model, `logic` |
| Flow rows | | not run yet | | | pending |

Figures in bold miss their limit. Every one of them stands on the pending list `signoff/pending` with its reason,
together with every part that is not built yet. Stretch rows are printed and gate nothing. The own rows of the
detector and the bias hold at every corner: the detector's lock window and dead zone, and the bias start-up and
current.

What the table shows, in short:

- The cores switch in inverse class-D at every corner: the pairs' gates are coupled from the outer ends, R_G is
  small, and tap capacitors tune the common mode near 2 f0. Range, overlap and stress hold, with 5 mV of stress
  margin at ff.
- The filter's shunt capacitance now sits at vtune (C3 1.1 pF behind 200 ohm, C2 0.1 pF), and the oscillator
  bench drives vtune through the filter, so its tuning curve carries the shift that the varactors' ripple at twice
  the carrier gives in the loop. The ripple fell from about 85 to 44 mVpp at tt, not to the 10 mVpp that about
  10 pF at vtune would need, because the margin allows about 2.7 pF of shunt capacitance with R1, C1 and Icp as
  they are. The loop's held oscillator now runs +0.13 to +0.14% of the bench's curve, where it ran 0.64 to 0.77%
  above it. The varactors' n-wells are simulated on vtune, with the sign-off library's substrate to deep n-well
  junction standing in for the n-well diode it lacks.
- The trim table, the oscillator bench's start state and the loop seed were made again for this filter. Every
  bandwidth lies inside 1.8 to 3.5 MHz with at least 57 degrees of margin.
- The preset switch is a T-switch parked on the dump node outside preset. The idle pump's current into vtune is
  at most 2.5 nA at the sign-off corners, where the lvt switch leaked 182 nA at ss. At ff, 125 C, 1.71 V the UP
  steering switch still leaks 28 nA (the crossings note).
- The divided clock reaches the detector through a driver sized on the detector's input skew, which was -16.7,
  -29.8 and -8.6 ps at tt, ss and ff and is now +2.0, -3.1 and +4.2 ps in the `pfd_skew` deck. That skew was
  most of the -37 ps lock error at ss. The loop now locks to 8.8, 18.1 and 10.6 ps at tt, ss and ff (it read 37.1 ps at ss before), with C1 moving +4.2, -8.4 and +2.2 mV/us over the last 20 cycles.
- The loop bench measures the pump's charge gains with UP and with DN the longer pulse and its static offset, and
  the time-stepped model takes them. The loop-gain ratio is fitted with a free offset from the third reference
  edge, because the pump's first two pulses after the hold release carry almost no charge (the design note on the
  loop-gain ratio and the restart from hold). The fit from the first edge is printed beside it. It reads 1.054, 1.038 and 1.046 at tt, ss and ff with residuals under 2%, and 0.80, 0.83 and 0.78 from the first edge. The model's agreement with the transistors misses at tt and ff (24.2 and 25.0% of the step), mostly because of that restart.
- The logic bench runs its cases at reference duties of 30, 40 and 70% and with coincident edges in four orders
  of delivery. A case of coincident falling edges found that the watchdog could raise hold with the reference
  present, and the watchdog now toggles on both reference edges.
- The jitter estimate is 0.23 to 0.31 ps, dominated by the detector and pump.
- The pump's static offset is 7 to 8 ps against the 5 ps own row. Three attempts after the replica servo are
  recorded in the design note on the pump's source knee, and none was taken.

The benches print their own CPU time in the same run:

| Bench | tt | ss | ff |
|---|---|---|---|
| `osc` | 60.0 min | 57.3 min | 59.9 min |
| `model` (with lock times and noise) | 30.7 min | 31.1 min | 31.5 min |
| `pump` | 12.3 min (six mismatch samples 10.3 to 12.2 min each) | 10.9 min | 12.5 min |
| `loop`, from its rest run to its end | 40.7 min | 39.1 min | 37.6 min |
| `logic` | 3.1 min, once | | |

The checks took 107 minutes of wall time on 8 cores, and `.ci/run` ended SIGNOFF FAIL only because three pending rows had nothing failing under them (lock_corners, loop_gain_ratio, probe_offset), which were then removed. Every bench of every corner runs
side by side, more ngspice processes than the 8 cores, and the loop bench starts only after the others, so its
three corners run alone at the end. The oscillator bench took 36 CPU minutes a corner in the run of ee7a3f6;
the filter's nodes in its decks and the crowded machine both add to that, and which share each accounts for was
not measured.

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
| band search | the 16 bands' frequencies at the measured preset level, searched as the hardware does: the binary search's result or the code above it, whichever counts nearer the target, from counts the search already holds |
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
-3 dB bandwidth and its peaking. The `loop` bench powers the whole transistor deck up from zero with the pump on hold, settles its bias nodes at rest, and measures how far the oscillator's start pulls its slow bias nodes. Up to three held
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
| `make trim-table` | the logic's trim table `rtl/fogel_pkg.sv`, chosen by `benches/trim_table.py` for each band over the span of vtune where the search can leave the lock, at tt, ss and ff |
| `make logic`, `make lint` | the logic's cocotb bench and reset test in Icarus, and its lint in Verilator and Yosys |
| `make noise-plot` | the phase noise by source at ss in `doc/plots` |
| `make crossings` | the shortest bench of each block at ss cold, ff hot at 1.71 V and tt with high and low R and C, outside CI |
| `make process-corners` | the model and loop benches at the kit's sf and fs process corners (`benches/process_corners.toml`), outside CI |

Run `make trim-table` again after a change to the oscillator, the bank, the bias or the pump. Every bench makes its
own start state at its corner: the oscillator bench powers the oscillator up from zero in Gear steps that keep the
tank at rest and sets its decks' operating points from the last point, and the loop bench's rest run is such a
power-up of the whole loop. A deck that still needs gmin or source stepping fails.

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
