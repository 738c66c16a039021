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
44787f9 with `../shared` beside it and an empty HOME on 2026-12-22, whose report is
`build/signoff/fogel/report.json`. That run ended SIGNOFF FAIL, because the own row probe_offset missed at ss and
because the pending row model_agreement had nothing failing under it any more. The commit after it puts
probe_offset on the pending list with its reason, removes the model_agreement row, raises the model bench's time-out from 60 to 80
minutes, and brings this README, the notes, the design review and the plots; no circuit or bench changed, and the
whole `.ci/run` was not repeated on it. "Schematic" means a transistor-level bench on the hand-written schematics with junction areas
and estimated wire loads. "Model" means the phase-domain model, fed by block simulations of those schematics made
at the same corner in the same bench run. No layout has been drawn or extracted yet.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 3.12 GHz | 2.917 | 2.805 | 3.029 | schematic, `osc` |
| Highest frequency (range_high) | at least 3.28 GHz | 3.476 | 3.352 | 3.610 | schematic, `osc` |
| Band overlap (band_overlap) | at least 1 code | 2.24 | 1.39 | 2.93 | schematic, `osc` |
| Device stress (device_stress) | at most 1.95 V | 1.871 | 1.773 | 1.942 | schematic, `osc` |
| Switching class (own row switching_class) | at least 0.35 of a period | 0.401 | 0.367 | 0.423 | schematic, `osc` |
| Mode errors (own row mode_errors) | at most 0 bands | 0 | 0 | 0 | schematic, `osc` |
| Tap-to-tank swing (own row series_resonance_taps) | at most 0.9 | 0.766 | 0.767 | 0.764 | schematic, `osc` |
| Kvco of the band nearest 3.2 GHz at its v_centre (osc.kvco_mhz_v) | figure only | 200 | 161 | 249 | schematic, `osc` |
| Least bandwidth after trim (bandwidth_min) | at least 1.8 MHz | 2.25 | 2.29 | 2.67 | model, `model` |
| Greatest bandwidth after trim (bandwidth_max) | at most 3.5 MHz | 3.06 | 2.61 | 3.18 | model, `model` |
| Phase margin (phase_margin) | at least 55 deg | 58.0 | 58.3 | 57.3 | model, `model` |
| Divider margin (divider_margin) | at least 10 % | 128 | 128 | 119 | schematic divider, `model` |
| Random jitter, 10 kHz to 50 MHz (jitter) | at most 1.5 ps at ss | 0.241 | 0.310 | 0.237 | estimate, `model` |
| Cold lock (cold_lock) | at most 20 us | 14.3 | 14.6 | 13.6 | model with the logic, `model` |
| Relock after a 0.5% step (relock_step) | at most 2 us | 0.85 | 1.15 | 0.60 | model with the logic, `model` |
| Relock after a 2 us dropout (relock_dropout) | at most 5 us | 1.36 | 2.32 | 1.00 | model with the logic, `model` |
| Searches started by step and dropout (relock_searches) | 0 | 0 | 0 | 0 | model with the logic, `model` |
| Reference spur (spur) | at most -42 dBc | -65.6 | -54.9 | -56.5 | schematic, `pump` |
| Static offset of detector and pump (own row pump_static_offset) | at most 5 ps | **8.0** | **7.0** | **7.4** | schematic, `pump` |
| Charge gain at +0.1 ns (own row pump_gain_up) | 0.8 to 1.25 | 1.020 | 1.039 | 0.951 | schematic, `pump` |
| Charge gain at -0.1 ns (own row pump_gain_down) | 0.8 to 1.25 | 0.876 | 0.899 | 0.898 | schematic, `pump` |
| Idle pump's current into vtune at 0.85 V (own row pump_idle_current) | at most 20 nA | 0.00483 | -2.47 | 0.000514 | schematic, `pump` |
| Lock error, last 20 cycles (lock_typical, lock_corners) | at most 20 ps | 10.3 | 12.7 | 13.1 | schematic, `loop` |
| Model against transistors (model_agreement) | at most 20 % of the step | 9.8 | 6.0 | 6.6 | schematic and model, `loop` |
| Loop-gain ratio from the third edge (own row loop_gain_ratio) | 0.9 to 1.1 | 1.089 | 1.019 | 1.020 | schematic and model, `loop` |
| Loop-gain ratio from the first edge (loop.gain_ratio_first_edge) | figure only | 1.025 | 0.956 | 0.942 | schematic and model, `loop` |
| Loop's oscillator against the oscillator bench's curve (own row probe_offset) | within 0.2 % | +0.169 | **+0.251** | +0.156 | schematic, `loop` |
| C1's slope over the last 20 cycles (loop.c1_slope_mv_us) | figure only | +7.69 | +0.37 | +2.11 | schematic, `loop` |
| Detector's input skew in the loop (loop.pfd_skew_ps) | figure only | +2.0 | -3.2 | +4.1 | schematic, `loop` |
| Detector's input skew (own row pfd_input_skew) | within 5 ps | +2.0 | -3.1 | +4.2 | schematic, `pfd_skew` |
| Power of the locked loop (power) | at most 36 mW at tt | 26.8 | 26.2 | 24.5 | schematic, `loop` |
| Supply spur, 20 mVpp at 5 MHz (supply_spur, stretch) | at most -50 dBc | **-39.3** | **-38.9** | **-43.1** | schematic, `osc` |
| Inter-core phase (core_phase, stretch) | at most 10 deg | 0.70 | 1.19 | 0.47 | schematic, `osc` |
| Output duty cycle (duty_cycle, stretch) | 47 to 53 % | 50.0 | 50.0 | 50.0 | schematic, `loop` |
| Reference spur over 6 mismatch samples at tt (spur_mismatch) | at most -42 dBc | -64.2, worst of 6 samples | | | schematic, `pump` |
| Logic bench failures, monitor rows, outside band, reset unknowns | 0, 0, 0, at least 1, 0 | 0, 0, 0, 4, 0 | | | RTL in Icarus around the model, `logic` |
| Flow rows | | not run yet | | | pending |

Figures in bold miss their limit. Every one of them stands on the pending list `signoff/pending` with its reason,
together with every part that is not built yet. Stretch rows are printed and gate nothing. The own rows of the
detector and the bias hold at every corner: the detector's lock window and dead zone, and the bias start-up and
current.

What the table shows, in short:

- Every bench makes its own start state at its corner. The oscillator bench powers its deck up from zero in Gear
  steps that keep the tank at rest and sets its decks' operating points from the last point, and the loop's rest
  run is a power-up of the whole loop, so no committed start state or seed is left. At the kit's fs corner, where
  the oscillator's decks needed gmin stepping before, the osc, model, pump and loop benches ran to their ends
  (`make process-corners`, the design note on the start states made by each bench). There the model missed
  bandwidth_max (3.5005 MHz) and phase_margin (54.9 degrees) and the loop its own gain-ratio row (1.154).
- The band search ends on the nearer of its binary result and the code above it, from counts it already holds,
  so the cold lock takes no longer. At the sign-off corners it picks the same bands as before. A pump trim chosen
  over the whole span where the search can leave the lock held no bandwidth window, with the single S-curve nor
  with varactors in three staggered groups, which flattened Kvco within each corner but lowered it by about a
  third. The trim table therefore stays fitted to the lock points of tt, ss and ff, and the item is on the
  pending list (the design note on Kvco over the span where the lock can land).
- The oscillator bench now reads each band's window ends from one run from rest with a vtune step and checks
  every band's mode against its run from rest at the same vtune, with one tuning curve (the band nearest 3.2 GHz)
  for Kvco and the plot. The plot shows every band's ends and that curve.
- The cores switch in inverse class-D at every corner: the pairs' gates are coupled from the outer ends, R_G is
  small, and tap capacitors tune the common mode near 2 f0. Range, overlap and stress hold, with 8 mV of stress
  margin at ff.
- The filter's shunt capacitance sits at vtune (C3 1.1 pF behind 200 ohm, C2 0.1 pF), and the oscillator bench
  drives vtune through the filter, so its curve carries the shift that the varactors' ripple at twice the carrier
  gives in the loop. The ripple is about 44 mVpp at tt, not the 10 mVpp that about 10 pF at vtune would need,
  because the margin allows about 2.7 pF of shunt capacitance with R1, C1 and Icp as they are.
- Every bandwidth lies inside 1.8 to 3.5 MHz at tt, ss and ff with at least 57 degrees of margin, with the trim
  table fitted to those corners' lock points.
- The idle pump's current into vtune is at most 2.5 nA at the sign-off corners, through the T-switch preset.
- The loop locks to 10.3, 12.7 and 13.1 ps at tt, ss and ff. With the rest state from the power-up, the fit of
  the loop gain from the first edge reads 0.94 to 1.03, where the old seed gave 0.78 to 0.83 because the pump's
  first pulses after the hold release carried almost no charge, and the model agrees with the transistors within
  6.0 to 9.8% of the step at every corner. The held oscillator now runs +0.16 to +0.25% off the oscillator
  bench's curve, which misses the own row at ss, and it drifts more after the start than it did from the seed, so
  a bias node that has not settled at the end of the 6 us power-up is the likely cause (pending list).
- The jitter estimate is 0.24 to 0.31 ps, dominated by the detector and pump.
- The pump's static offset is 7 to 8 ps against the 5 ps own row. Three attempts after the replica servo are
  recorded in the design note on the pump's source knee, and none was taken.

The benches print their own CPU time in the same run:

| Bench | tt | ss | ff |
|---|---|---|---|
| `osc` | 35.5 min | 33.3 min | 34.7 min |
| `model` (with lock times and noise) | 28.6 min | 29.0 min | 30.3 min |
| `pump` | 11.0 min (six mismatch samples 6.4 to 7.3 min each) | 10.3 min | 12.6 min |
| `loop`, from its rest run to its end | 46.5 min | 44.8 min | 44.0 min |
| `logic` | 2.9 min, once | | |

`.ci/run` took 86 minutes on 8 cores (the checks 84.5), against 107 for the checks in the run before, and short
of the 45 minutes asked for. signoff starts the benches in the order in which the rows first name them, at most 8
at once, so the loop's three corners started only when 8 of the 15 oscillator, model and pump runs had ended, 32 to 37
minutes in, and ran 47 to 50 minutes. Each bench's time-out is at least twice its wall time in this run: osc 90
(32 minutes of wall time), model 80 (39, raised from 60 after this run), pump 60 (15), loop 150 (50) and logic 20
(3). The design note on the sign-off run time
gives what was cut and what was tried.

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
raises the frequency. The varactors' n-wells are simulated on vtune. The varactors' gate bias is a res_high_po
divider, 0.562 of the way from the centre tap to vdda, so it holds over temperature and the resistor corners. The
preset level is 4/9 of vdda plus a copy of the bias current in the divider's own resistance, which follows the
centre tap's share of that bias, so the preset stays on the varactors' C-V midpoint except for the kit's own
process shift of the varactor (0.112 V at ss, sf, ff and fs).

The oscillator's switching pairs sit on the coils' inner taps and the tank capacitance on the outer ends, so the
devices' capacitance, which moves with the supply, loads a higher-order resonance rather than the fundamental.
A regulator (`osc_reg`) holds both centre taps at about 0.175 V, with 40 pF at each tap for the second-harmonic
current. The pairs' gates are AC-coupled from the opposite outer ends and biased from a threshold replica, and
MIM capacitors from each tap to ground tune the taps' common mode near twice the carrier, so that the free tap
can rise as the on device holds the other at ground. The taps peak at about 2.2 times Vct rather than the ideal
pi times Vct, because the coils' common-mode branch has a low Q at 2 f0. Each coil's series resistance gives it
a Q of 11.0 at 3.2 GHz (the `coil_q` bench). For about 0.5 us after enable, copies built from the same unit
devices drive the regulator's reference, the varactor biases and the gate bias to their levels. The mode
switches' gates are driven from a rail at 0.96 of vdda, which keeps them under 1.92 V at 1.89 V while the tank's
outer ends dip below ground. Ground-isolating resistors and
long channels hold down flicker upconversion. Core A feeds a CML tap buffer, and a dummy on core B
keeps the loads equal. A CML divide-by-2, a CML-to-CMOS converter and four TSPC stages divide by 32. A small driver
(`div_drive`) after the last stage gives the divided clock an edge that costs the detector's input buffer the same
delay as the reference's edge, so the detector decides where the phase is read. A second
converter drives the serializer's input load (per side, the inputs of two sky130_fd_sc_hd__clkinv_8 and 30 fF of
wire), which every bench feeds from a supply of its own, outside the IP's power.

The logic in `rtl/` runs in the reference domain. After reset it enables the bias and the oscillator, presets
vtune to the bands' centre, and searches {mode, bank} by counting divided-clock edges over 256 reference cycles
with a Gray counter in the divided-clock domain, and ends on the nearer of the binary search's result and the
code above it, whose count the search already holds. It then loads the band's pump trim, closes the loop and waits for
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
| preset | the pump's preset level into the filter, measured at the corner |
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
| `make trim-table` | the logic's trim table `rtl/fogel_pkg.sv`, chosen by `benches/trim_table.py` over every case that uses each band at tt, ss, ff, sf, fs and the four crossings, 21 references from 97.5 to 102.5 MHz, from the netlists that `benches/netlists.toml` writes |
| `make logic`, `make lint` | the logic's cocotb bench and reset test in Icarus, and its lint in Verilator and Yosys |
| `make noise-plot` | the phase noise by source at ss in `doc/plots` |
| `make crossings` | the shortest bench of each block, and the model bench, at ss cold, ff hot at 1.71 V, tt with high and low R and C, and the band ends at 1.89 V at tt, 27 C and at ss, 125 C, outside CI |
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
