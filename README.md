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

The figures below come from one sign-off run, `.ci/run` (which runs `make test`) in a fresh clone of commit
1bc99ec with `../shared` beside it and an empty HOME, started on 2026-12-25 at 04:57 UTC, whose reports are
`build/signoff/bank/report.json` and `build/signoff/fogel/report.json`. That run took 113.1 minutes of wall time
on 8 cores, with nothing else running beside it, and exited 0. The bank's configuration ended SIGNOFF OPEN and the
whole clock multiplier's SIGNOFF OPEN, with every failing item on the pending list `signoff/pending`, and both
circuit faults were caught. Every figure of the table that the run of ec9ec9e also gave is the same, because the
circuits and decks are those of that commit. The commits after 1bc99ec change this README, the pending list's rows
of the band search's outcomes and reason texts, the logic page, the design review's row R47, the design notes on the
band search's outcomes, on the sign-off run time and on the bank's layout checks, and the bank layout's npc around
the gate contacts of its one-finger devices, with its own rule check in the unit tests. The npc change leaves the
extracted bank netlist the same, and `.ci/run` of 55c4ea9 in a fresh clone, started on 2026-12-26 at 05:41 UTC,
gave every figure of the table unchanged, exited 0 and took 84.1 minutes. "Schematic" means a transistor-level bench
on the hand-written schematics with
junction areas and estimated wire loads, with the oscillator bank extracted from its layout (Magic's wiring
capacitance) in every bench that holds it. "Model" means the phase-domain model, fed by block simulations of those
netlists made at the same corner in the same bench run. "Extracted bank" marks the rows that the drawn bank sets
directly.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock error, last 20 cycles (lock_typical, lock_corners) | at most 20 ps | 10.0 | 10.2 | 2.3 | schematic, `loop` |
| Model against transistors (model_agreement) | at most 20 % of the step | 4.8 | 5.2 | 5.1 | schematic and model, `loop` |
| Loop-gain ratio from the third edge (own row loop_gain_ratio) | 0.9 to 1.1 | **1.153** | **1.111** | **1.234** | schematic and model, `loop` |
| Loop's oscillator against the oscillator bench's curve (own row probe_offset) | within 0.2 % | +0.182 | **+0.261** | +0.196 | schematic, `loop` |
| Power of the locked loop (power) | at most 36 mW at tt | 27.7 | 27.2 | 25.6 | schematic, `loop` |
| Lowest frequency (range_low) | at most 3.12 GHz | 2.922 | 2.821 | 3.023 | extracted bank, `osc` |
| Highest frequency (range_high) | at least 3.28 GHz | 3.450 | 3.337 | 3.565 | extracted bank, `osc` |
| Band overlap (band_overlap) | at least 1 code | 2.48 | 1.48 | 2.78 | extracted bank, `osc` |
| Device stress (device_stress) | at most 1.95 V | 1.813 | 1.723 | 1.897 | extracted bank, `osc` |
| Switching class (own row switching_class) | at least 0.35 of a period | 0.402 | 0.367 | 0.421 | schematic, `osc` |
| Mode errors (own row mode_errors) | at most 0 bands | 0 | 0 | 0 | schematic, `osc` |
| Tap-to-tank swing (own row series_resonance_taps) | at most 0.9 | 0.766 | 0.768 | 0.765 | schematic, `osc` |
| Kvco of the band nearest 3.2 GHz (osc.kvco_mhz_v) | figure only | 200 | 163 | 259 | schematic, `osc` |
| Coil A's Q at 3.2 GHz (own row coil_a_q) | 10.8 to 11.2 | 10.999 | 10.999 | 10.999 | coil model, `coil_q` |
| Coil B's Q at 3.2 GHz (own row coil_b_q) | 10.8 to 11.2 | 11.000 | 11.000 | 11.000 | coil model, `coil_q` |
| Least bandwidth after trim, at 97.5, 100 and 102.5 MHz (bandwidth_min) | at least 1.8 MHz | 2.52 | 1.98 | 2.43 | model, `model` |
| Greatest bandwidth after trim, at 97.5, 100 and 102.5 MHz (bandwidth_max) | at most 3.5 MHz | 3.35 | 2.48 | 3.33 | model, `model` |
| Phase margin, at 97.5, 100 and 102.5 MHz (phase_margin) | at least 55 deg | 56.3 | 57.8 | 55.9 | model, `model` |
| Least bandwidth at every outcome of the band search (own row search_bandwidth_min) | at least 1.8 MHz | 2.14 | **0.818** | 1.81 | model, `model` |
| Greatest bandwidth at every outcome of the band search (own row search_bandwidth_max) | at most 3.5 MHz | 3.38 | 2.59 | **3.66** | model, `model` |
| Phase margin at every outcome of the band search (own row search_phase_margin) | at least 55 deg | 56.3 | 57.5 | 55.5 | model, `model` |
| Outcomes of the band search locking outside 0.4 to 1.3 V (own row lock_inside_window) | 0 | 0 | 0 | 0 | model, `model` |
| Divider margin (divider_margin) | at least 10 % | 129 | 129 | 122 | schematic divider, `model` |
| Random jitter, 10 kHz to 50 MHz (jitter) | at most 1.5 ps at ss | 0.246 | 0.294 | 0.218 | estimate, `model` |
| Static offset of detector and pump at the 100 MHz lock point (model.pump_offset_ps) | figure only | -3.2 | +1.5 | -0.4 | schematic, `model` |
| Cold lock (cold_lock) | at most 20 us | 14.00 | 14.22 | 14.27 | model with the logic, `model` |
| Relock after a 0.5% step (relock_step) | at most 2 us | 0.77 | 1.21 | 0.57 | model with the logic, `model` |
| Relock after a 2 us dropout (relock_dropout) | at most 5 us | 1.19 | 1.43 | 1.77 | model with the logic, `model` |
| Reference spur (spur) | at most -42 dBc | -70.6 | -56.2 | -61.1 | schematic, `pump` |
| Static offset of detector and pump (own row pump_static_offset) | at most 5 ps | **6.6** | **6.2** | 3.7 | schematic, `pump` |
| Model's crossover with the pump's Icp (own row pump_crossover) | 1.8 to 3.5 MHz | 2.99 | 2.34 | 3.06 | schematic and model, `crossover` |
| Charge gain at +0.1 ns (own row pump_gain_up) | 0.8 to 1.25 | 1.009 | 0.993 | 0.967 | schematic, `pump` |
| Charge gain at -0.1 ns (own row pump_gain_down) | 0.8 to 1.25 | 0.890 | 0.870 | 0.910 | schematic, `pump` |
| Supply spur, 20 mVpp at 5 MHz (supply_spur, stretch) | at most -50 dBc | -40.2 | -36.3 | -45.0 | schematic, `osc` |
| Inter-core phase (core_phase, stretch) | at most 10 deg | 0.75 | 1.30 | 0.50 | schematic, `osc` |
| Output duty cycle (duty_cycle, stretch) | 47 to 53 % | 50.0 | 50.0 | 50.0 | schematic, `loop` |
| Q of the bank's switched capacitance at 3.2 GHz (bank_quality, `signoff/bank.toml`) | at least 40 | 45.3 | **22.0** | 310 | extracted bank, `bank` |
| Area of the drawn bank (osc_bank.area_um2) | figure only | 36607 um2 | | | drawn layout |

Figures in bold miss their limit, and each of them stands on the pending list with its reason. Stretch rows are
printed and gate nothing. The model bench's rows at 97.5, 100 and 102.5 MHz take the band that its search reaches
with every count rounded down. A count can also read one more with the window's phase, so where a band's count
lies within one of the keep limit the search ends on that band or on the band below, and the lock on the band
below lies up to about 1.6 counts above that band's frequency at the preset. The own rows search_bandwidth_min,
search_bandwidth_max and search_phase_margin judge every band that the search can end on from 97.5 to 102.5 MHz,
and they miss at ss and ff (design note on the band search's outcomes). The own rows of the detector and the bias hold at every corner: the detector's lock
window and dead zone, its input skew, and the bias start-up and current. The logic's flow rows are not built yet
and stand on the pending list.

Outside CI's three corners, the model and loop benches were run once on commit cecfbca at the kit's sf and fs
corners and at the crossings ss_cold, ff_hot_low, tt_rc_high and tt_rc_low, and the loop bench over two mismatch
samples at tt (design note on device bypass in the loop decks); the shorter benches of each block ran at six
crossings on commit 95b8394, the divider on 22f5c0a (design note on the crossings of the ranges). At sf the
detector and pump's own static offset, -18.6 ps, makes the model's cold lock take 43.64 us and the loop lock with
24.3 ps. At ss, -40 C, 1.71 V the logic's search ends on a band whose flat top holds 3.2 GHz, so the model's cold
lock takes 27.99 us and its relocks do not settle, 97.5 MHz gives a crossover of 1.73 MHz, and the loop bench
stops in its rest run on a varactor model's overflow. One mismatch sample locks with 30.6 ps. The loop-gain ratio
misses at every corner and crossing that ran. These stand on the pending list; fs, ff_hot_low, tt_rc_high and
tt_rc_low meet the model's bandwidth, margin and time rows.

What changed in this run:

- The model bench judges every band that the band search can end on from 97.5 to 102.5 MHz in 20 kHz steps, with
  each count read either way, in the own rows search_bandwidth_min, search_bandwidth_max, search_phase_margin and
  lock_inside_window (design note on the band search's outcomes). It measures band 0 and only the bands that some
  search counts at the preset, runs its band rounds, curves and rows two at a time, and judges the outcomes beside
  its noise stage.
- The pump's and the model's ngspice runs keep ngspice's notes on stderr apart from the lines they echo, after a
  note landed inside one in the first run of these changes (design note on the sign-off run time).

The benches print their own CPU time, and the wall time is read from each run folder. These come from the last
`.ci/run`, on 55c4ea9, whose benches are those of 1bc99ec:

| Bench | tt | ss | ff | Wall time, longest corner | Time-out |
|---|---|---|---|---|---|
| `osc` | 41.9 min | 41.2 min | 42.6 min | 56 min | 90 min |
| `model` | 61.0 min | 59.2 min | 42.7 min | 57 min | 110 min |
| `pump` | 26.7 min | 25.3 min | 25.1 min | 23 min | 90 min |
| `crossover` | 4.2 min | 4.0 min | 4.1 min | 5 min | 40 min |
| `loop` | 58.9 min | 62.9 min | 55.4 min | 55 min | 150 min |

Every corner of every bench runs side by side, so these CPU times are those of a crowded machine. The loop's three
corners ran from 05:43 to 06:39. The model bench at ff started when the loop at ff ended, at 06:32, and ended at
07:00, and the pump benches at tt, ss and ff started at 06:36 to 06:39 and ended at 06:59 to 07:01. The pump
bench's six mismatch samples at tt ran beside them, 4.6 to 5.5 CPU minutes each. The faults run after every other
check, the coil fault's deck and the crossover bench at each corner, and took 264 s. The whole run took 84.1
minutes of wall time. The run of 1bc99ec, with the same benches, took 113.1 minutes and the landing's run of
b93bdea 110.4, over the 90 that a landing's run should stay under, so this stands on the pending list under
loop-run-time.

![Tuning curves at tt](doc/plots/osc_tuning.png)

![Lock transient at tt](doc/plots/loop_lock_tt.png)

![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

The three plots come from the sign-off run of ec9ec9e, whose circuits and decks this commit keeps.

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

## The drawn bank

The oscillator bank `osc_bank` is the one drawn block. `layout/osc_bank.py` draws it with gdstk from the kit's
layers, device by device, since the kit's KLayout PCells cannot be used here. The bank sits between the two coils,
with core A's ends (`a_p`, `a_n`) labelled on met4 at its left edge and core B's (`b_p`, `b_n`) at its right edge,
each pair 45 um apart about the centre line, so the leads from both coils arrive the same way. Those leads, about
150 um each, are the only tank wiring still estimated (15 fF each in the oscillator level). The tank buses run on
met4, and each bank bit is a column of two MIMs with their switch in its own deep n-well between them and the
switch's three bias resistors beside it. S1, S2 and the coupling capacitors sit between the two banks, and the gate
line drivers, the vsd and gate-rail dividers and the decoupling capacitors sit below a channel of met2 control
lines.

![Bank layout](doc/plots/osc_bank_layout.png)

`signoff/bank.toml` signs off the drawn block alone. In the run of `signoff run signoff/bank.toml` on 1126ef1 it
found zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 73 devices and 10 ports,
and 1986 fF of extracted wiring capacitance. That extracted netlist is what every oscillator, model, pump and loop
bench of `signoff/fogel.toml` simulates in place of the schematic. The bank's own row, `bank_quality`, is read on
the extracted bank alone by `benches/bank_q.sp`. A layout fault in that configuration draws a bank unit at its
neighbour's size, and the same run caught it at LVS. The KLayout deck has no rule licon.15, npc around each poly
contact by 0.1 um, so `layout/npc_enclosure.drc` checks it in the unit tests (`tests/test_layout_rules.py`). On
1126ef1 it found no marker on the bank's 216 poly contacts, and it finds one on each side of a contact drawn at
0.09 um.

A circuit fault in `signoff/fogel.toml` enters coil_b's series resistors in coil_a
(`tests/faults/coil_a_resistance.patch`). On a patched copy the `coil_q` deck reads coil_a's Q as 12.74 at tt, ss
and ff against the row's 10.8 to 11.2, where the clean coils read 11.00, and `signoff run signoff/fogel.toml --only
faults` reported the fault caught by `coil_a_q`. The fault simulates that row alone, in under a second a corner.

A second circuit fault draws the pump's fixed trim slice (xms16) with the device line of the 4-unit bit-2 slice
(`tests/faults/pump_slice_weight.patch`), which lowers Icp at every trim code. The short `crossover` bench
(`benches/pump.py crossover`) searches the band at the preset level as the hardware does, and prints the
crossover that the phase-domain model gives with the pump's Icp at the band's trim code, Kvco at the lock vtune
and the filter and oscillator load measured there; the own row pump_crossover holds it to the bandwidth limits
of 1.8 to 3.5 MHz. With the fixed slice at the bit-3 weight (8 units) on a copy, the pump bench at ss read 1.773
MHz where the clean pump reads 2.340 MHz (commit e52bf72), so the patch uses the 4-unit line to stand clear of
the limit. On the working tree that became commit ec9ec9e, before it was committed, `signoff sim` of the
`crossover` bench at ss (schematic and model) read 2.340 MHz clean and 1.479 MHz on a patched copy, in 6.0 CPU
minutes each. The fault reruns only that bench; in
the sign-off run of 1bc99ec both faults took 387 s together.

## The model and where its parameters come from

The `model` bench measures every parameter at the corner it judges, where the loop uses it:

| Parameter | Where it is measured |
|---|---|
| band search | band 0, which the logic holds from reset, and every band that a search counts from 97.5 to 102.5 MHz, each measured at the preset level and searched as the hardware's logic searches them: the binary search's result or the code above it, whichever counts nearer the target, from counts the search already holds. The rows at 97.5, 100 and 102.5 MHz read every count rounded down. The own rows search_bandwidth_min, search_bandwidth_max and search_phase_margin take every band that the search can end on in 20 kHz steps, with each count read either way, each locked where its own curve reaches the target and measured in full at the worst outcomes |
| Kvco | the local slope of the chosen band's tuning curve (ten points, 0.4 to 1.3 V) at its lock vtune |
| vtune load | the chosen band, oscillating at its lock vtune |
| Icp | the trim code that the logic's table holds for the band, at the lock vtune |
| filter | an AC run of the pump and the filter together, fitted with R1, C1, C2, R3, C3 and the servo's sense branch |
| preset | the pump's preset level into the filter, measured at the corner |
| static offset | the pump bench's charge deck at the 100 MHz row's lock vtune and trim code, with the oscillator's current at twice the carrier drawn from vtune; the plant of the cold lock and relocks starts its UP or DN pulse later by it, so its phase error settles there |
| cold lock and relock | the logic itself in Icarus, through cocotb, around a loop plant fed by the measurements above |
| jitter | `.noise` of each block at its bias points and the oscillator's impulse sensitivity from 40 charge kicks, through the loop's transfer functions from 10 kHz to 50 MHz |

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The design note on the noise model says what it includes and
leaves out. Bandwidth is the open-loop unity-gain crossover, with its phase margin. The bench also prints the closed-loop
-3 dB bandwidth and its peaking. The `loop` bench powers the whole transistor deck up from zero with the pump on hold, settles its bias nodes at rest, and measures how far the oscillator's start pulls its slow bias nodes. Up to three held
probes then start with those nodes at their oscillating levels and move vtune until the oscillator runs within
0.02% of N times the reference, and the bench moves the oscillator bench's curve onto that point. The held
probes and the closed loop run without device bypass, which at ngspice's default tolerances froze the pump's
slow cascode tails between pulses (design note on device bypass in the loop decks). The closed
loop starts from the last probe's state with a 0.3 ns phase error at a divided edge, and the model starts from
the filter's node voltages that the transistors show there, averaged over eight oscillator cycles. The bench fits
the ratio of loop gains that brings the model onto the transistor
trajectory (row loop_gain_ratio, 0.9 to 1.1).

## Getting started

You need the tools of this machine (ngspice, KLayout, Magic, Netgen, the SKY130 kit under `$PDK_ROOT`, Python
3.11) and the project's sign-off command, `signoff`, which judges every figure against the locked limits in
`signoff/fogel.limits.toml`.
Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is on the pending list `signoff/pending`.

Run the closed loop on transistors at the typical corner, which prints its lock figures:

    make loop

Run the tests (the unit tests of the model and measurement code, then the whole sign-off run at every corner, and
the drawn bank's own sign-off run, `signoff/bank.toml`, after its layout is drawn):

    make test

Both commands create the Python environment in `build/venv` on first use, from `requirements.txt`.

Other targets run one part while you work:

| Target | What it runs |
|---|---|
| `make osc`, `make model`, `make pump`, `make crossover` | one bench at tt (`CORNER=ss` or `ff` for another corner) |
| `make pfd-window` | the detector's lock window with errors of plus and minus 0.3 and 0.7 ns at every corner |
| `signoff sim signoff/fogel.toml pfd_skew --corner ss` | the detector's input skew with the reference through 50 ohm and the divided clock from its driver, in about 30 s |
| `make tables` | gm/ID and inverter-delay tables swept from the kit's devices into `build/tables` |
| `make plots` | the tuning-curve and lock-transient plots in `doc/plots` |
| `make trim-table` | the logic's trim table `rtl/fogel_pkg.sv`, chosen by `benches/trim_table.py` over every case that uses each band at tt, ss, ff, sf, fs and the four crossings, 21 references from 97.5 to 102.5 MHz, from the netlists that `benches/netlists.toml` writes |
| `make logic`, `make lint` | the logic's cocotb bench and reset test in Icarus, and its lint in Verilator and Yosys |
| `make noise-plot` | the phase noise by source at ss in `doc/plots` |
| `make crossings` | the shortest bench of each block, and the model bench, at ss cold, ff hot at 1.71 V, tt with high and low R and C, and the band ends at 1.89 V at tt, 27 C and at ss, 125 C, outside CI |
| `make process-corners` | the model and loop benches at the kit's sf and fs process corners (`benches/process_corners.toml`), outside CI |
| `make mismatch` | the loop bench at tt over two mismatch samples with seed 7 (`benches/mismatch.toml`), printing each sample's lock error and pump charge offset, outside CI (signoff runs the nominal tt as well) |
| `make loop-references` | the loop bench at tt with a 97.5 and a 102.5 MHz reference, in `build/signoff/loop_97p5` and `build/signoff/loop_102p5`, outside CI (the bench reads `FOGEL_LOOP_FREF_MHZ`, 97.5 to 102.5, and 100 when unset; the pump's charge gains beside the loop still come from the charge deck's 10 ns period) |
| `make layout` | the bank's layout, `build/layout/osc_bank.gds`, drawn by `layout/osc_bank.py` |
| `make layout-plot` | the bank's layout and its plot, `doc/plots/osc_bank_layout.png`, drawn by KLayout with the kit's colours |
| `signoff sim signoff/bank.toml bank --corner tt --schematic` | the Q of the bank's switched capacitance at 3.2 GHz on the schematic, in about a second |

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
| `layout/` | the gdstk script of the bank's layout, the KLayout script of its plot and its own rule check of licon.15 |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests, and the logic bench's cases in `tests/cases/` |
