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

All figures below come from one sign-off run, `make test` in a fresh clone with an empty HOME on 2026-12-21
(commit 523b10b), whose report is `build/signoff/fogel/report.json`. "Schematic" means a transistor-level bench on
the hand-written schematics with junction areas and estimated wire loads. "Model" means the phase-domain model,
fed by block simulations of those schematics made at the same corner in the same bench run. No layout has been
drawn or extracted yet.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 3.12 GHz | 2.908 | 2.793 | 3.039 | schematic, `osc` |
| Highest frequency (range_high) | at least 3.28 GHz | 3.487 | 3.349 | 3.644 | schematic, `osc` |
| Band overlap (band_overlap) | at least 1 code | 2.02 | 1.30 | 2.82 | schematic, `osc` |
| Device stress (device_stress) | at most 1.95 V | 1.816 | 1.716 | 1.900 | schematic, `osc` |
| Switching class (own row switching_class) | at least 0.35 of a period | **0.340** | **0.269** | **0.342** | schematic, `osc` |
| Mode errors (own row mode_errors) | at most 0 bands | 0 | 0 | 0 | schematic, `osc` |
| Tap-to-tank swing (own row series_resonance_taps) | at most 0.9 | 0.760 | 0.760 | 0.761 | schematic, `osc` |
| Least bandwidth after trim (bandwidth_min) | at least 1.8 MHz | 2.20 | **0.86** | 2.55 | model, `model` |
| Greatest bandwidth after trim (bandwidth_max) | at most 3.5 MHz | 2.49 | 1.71 | 2.91 | model, `model` |
| Phase margin (phase_margin) | at least 55 deg | 58.9 | 57.2 | 57.6 | model, `model` |
| Divider margin (divider_margin) | at least 10 % | 127 | 129 | 117 | schematic divider, `model` |
| Reference spur (spur) | at most -42 dBc | -60.6 | -60.2 | -56.3 | schematic, `pump` |
| Static offset of detector and pump (own row pump_static_offset) | at most 5 ps | **7.2** | **9.8** | **6.2** | schematic, `pump` |
| Charge gain at +0.1 ns (own row pump_gain_up) | 0.8 to 1.25 | 0.990 | 0.959 | 0.949 | schematic, `pump` |
| Charge gain at -0.1 ns (own row pump_gain_down) | 0.8 to 1.25 | 0.877 | 0.873 | 0.911 | schematic, `pump` |
| Lock error, last 20 cycles (lock_typical, lock_corners) | at most 20 ps | **52.2** | **138.9** | no operating point | schematic, `loop` |
| Model against transistors (model_agreement) | at most 20 % of the step | **52.4** | **76.6** | no operating point | schematic and model, `loop` |
| Loop-gain ratio (own row loop_gain_ratio) | 0.9 to 1.1 | **1.89** | **0.42** | no operating point | schematic and model, `loop` |
| Power of the locked loop (power) | at most 36 mW at tt | 20.8 |  |  | schematic, `loop` |
| Output duty cycle (duty_cycle, stretch) | 47 to 53 % | 49.97 | 49.95 | no operating point | schematic, `loop` |
| Supply spur, 20 mVpp at 5 MHz (supply_spur, stretch) | at most -50 dBc | **-36.9** | **-39.2** | **-26.5** | schematic, `osc` |
| Inter-core phase (core_phase, stretch) | at most 10 deg | 0.64 | 1.10 | 0.42 | schematic, `osc` |
| Reference spur over 6 mismatch samples at tt (spur_mismatch) | at most -42 dBc | -60.0, worst sample | | | schematic, `pump` |
| Random jitter (jitter) | at most 1.5 ps at ss | not estimated yet | | | pending |
| Cold lock and relock (cold_lock, relock_step, relock_dropout, relock_searches) | 20 us, 2 us, 5 us, 0 | not run yet | | | pending |
| Logic and flow rows | | not built yet | | | pending |

Figures in bold miss their limit. Every one of them stands on the pending list `signoff/pending` with its reason,
together with every part that is not built yet. Stretch rows are printed and gate nothing.

The own rows of the detector and the bias hold at every corner: the detector's lock window (`early` clear at plus
and minus 0.3 ns and set at plus and minus 0.7 ns) and its dead zone, and the bias start-up and current.

What the table shows, in short:

- The oscillator is voltage-fed from its regulator at about 0.2 V and covers the range with 1.3 codes of overlap
  or more at every corner, within the stress limit. Its inner taps still swing as a sine about the regulated
  level (lowest 0.046, 0.069 and 0.036 V at tt, ss and ff) instead of resting at ground for half the cycle, so
  the switching-class row misses and the core is not yet inverse class-D. Two attempts are recorded in the
  design notes. The supply-spur stretch row also misses, because the ripple reaches the core through the bias.
- The model now takes Kvco as the local slope at the lock vtune. At ss the search locks band 11 at 0.71 V for
  97.5 MHz, where Kvco is 75 MHz/V against 209 to 262 MHz/V at tt and ff, so the least bandwidth at ss is
  0.86 MHz. One trim table cannot span that spread.
- The servo pump meets the spur rows with a wide margin and holds its charge gain near 1, but its static offset
  is 6 to 10 ps against the 5 ps own row.
- The transistor loop missed its lock rows at tt and ss. The loop's oscillator runs about 0.3% faster than the
  oscillator bench's tuning curve, and the loop deck's settling transient ignores the `.ic` on the filter, so
  each run starts with a frequency error that the model does not have. At ff the loop deck reaches no operating
  point. The lock row at tt was met by the first loop, with the current-fed oscillator and the unservoed pump.
  The design note on the loop with the new blocks gives the figures and the next steps.

All of these stand on the pending list with their reasons. The benches print their own CPU time (`cpu_s`) in the same run:

| Bench | tt | ss | ff |
|---|---|---|---|
| `osc` | 19.4 min | 19.0 min | 20.1 min |
| `pump` | 5.0 min (six mismatch samples 4.8 to 5.4 min each) | 4.6 min | 5.2 min |
| `loop`, transistor runs with their 12 us settling transients | 16.2 min | 20.0 min | stopped at the operating point |

The `model` bench, and the same measurements that the `loop` bench repeats before its transistor runs, do not
print their CPU time yet. The whole `make test` took 45 minutes of wall time on 8 cores, of which the sign-off
run's spec check took 43.8 minutes. The figures above add to about 150 CPU minutes without the model
measurements, so on a 2-core machine the run would come close to CI's 120 minutes, which the pending list
records.

![Tuning curves at tt](doc/plots/osc_tuning.png)

![Lock transient at tt](doc/plots/loop_lock_tt.png)

Both plots come from the same sign-off run (`make plots` makes them again from `signoff sim` runs at tt).

## How it works

The reference passes through the detector's input buffer to a tristate phase-frequency detector built of kit
flip-flops, whose reset is delayed to close the dead zone. A current-steering charge pump drives a third-order
passive filter of res_high_po and cap_mim_m3_1. A replica of one sixteenth of both pump paths and a servo amplifier
with NMOS and PMOS input pairs set the DN current equal to the UP current at the present vtune, and a dump follower
keeps the idle branches at the output's level. The pump's unit current is set by a fraction of the supply across
a resistor of R1's kind, so the product Icp R1, and with it the loop bandwidth, moves only with the supply. A 4-bit
trim sets Icp = I0 (1 + code/16), with I0 about 350 uA, and the code of each band comes from the logic's reset
table in `rtl/fogel_pkg.sv`. The filter drives vtune, which tunes MOS varactors that are AC-coupled to the tank's
outer ends.

The oscillator's switching pairs sit on the coils' inner taps and the tank capacitance on the outer ends, so the
devices' capacitance, which moves with the supply, loads a higher-order resonance rather than the fundamental.
A regulator (`osc_reg`) holds both centre taps at about 0.175 V, with 40 pF at each tap for the second-harmonic
current. The pairs' gates are AC-coupled from the opposite outer ends and biased from a threshold replica, and
MIM capacitors from each tap to ground tune the taps' common mode near twice the carrier, so that the free tap
can rise as the on device holds the other at ground. The taps peak at about 2.2 times Vct rather than the ideal
pi times Vct, because the coils' common-mode branch has a Q of about 7 at 2 f0. Ground-isolating resistors and
long channels hold down flicker upconversion. Core A feeds a CML tap buffer, and a dummy on core B
keeps the loads equal. A CML divide-by-2, a CML-to-CMOS converter and four TSPC stages divide by 32, and a second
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
-3 dB bandwidth and its peaking. The `loop` bench settles the oscillator and divider for 40 ns with the pump on
hold, reads the loop oscillator's own frequency there and moves the oscillator bench's curve onto it, applies a
0.3 ns phase error at the next divided edge, and starts the model from the filter's node voltages that the
transistors show there. It fits the ratio of loop gains that brings the model onto the transistor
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
| `make tables` | gm/ID and inverter-delay tables swept from the kit's devices into `build/tables` |
| `make plots` | the tuning-curve and lock-transient plots in `doc/plots` |
| `make trim-table` | the logic's trim table `rtl/fogel_pkg.sv`, chosen by `benches/trim_table.py` over every corner and reference that uses each band |
| `make logic`, `make lint` | the logic's cocotb bench and reset test in Icarus, and its lint in Verilator and Yosys |
| `make noise-plot` | the phase noise by source at ss in `doc/plots` |
| `make crossings` | the shortest bench of each block at ss cold, ff hot at 1.71 V and tt with high and low R and C, outside CI |
| `make start-state` | the oscillator bench's start state `benches/osc_nodeset.sp`, from its tt operating point |

Run `make trim-table` and `make start-state` again after a change to the oscillator, the bank or the pump. The
oscillator bench fails when one of its decks needs gmin or source stepping, which is what a stale start state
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
