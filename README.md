# FOGEL

FOGEL is a 3.2 GHz integer-N clock multiplier IP in SKY130 at 1.8 V. It multiplies a 100 MHz reference by 32 to
give the transmit clock of a 6.4 Gb/s half-rate serializer, and it carries its own frequency monitor for built-in
self-test. Its oscillator is a dual-core, series-resonance-assisted inverse-class-D LC oscillator with two
asymmetric cores (coils of about 2.0 and 1.72 nH) that are capacitively coupled. Switch S1 selects the even mode,
switch S2 and the coupling capacitor give the odd mode, and a 3-bit MIM bank trims within each mode, so 16 bands
cover 3.12 to 3.28 GHz at every corner.

```
ref_in ─▶ PFD ─▶ charge pump ─▶ 3rd-order filter ─▶ vtune ─▶ oscillator (core A ⟷ S1, S2, Cc ⟷ core B, bank)
 50 Ω      ▲          ▲ trim[3:0], preset, hold                       │ core A tap buffer
           └── ÷16 TSPC ◀── CML→CMOS ◀── CML ÷2 ◀─────────────────────┤
                                                                      └─▶ CML→CMOS buffer ─▶ clk_p, clk_n
beta-multiplier bias with start-up ─▶ every analog block
```

## Results

All figures below come from one sign-off run, `make test` in a fresh clone on 2026-12-20, whose report is
`build/signoff/fogel/report.json`. "Schematic" means a transistor-level bench on the hand-written schematics with
junction areas and estimated wire loads. "Model" means the phase-domain model, fed by block simulations of those
schematics made at the same corner in the same bench run. No layout has been drawn or extracted yet.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 3.12 GHz | 2.917 | 2.784 | 3.058 | schematic, `osc` |
| Highest frequency (range_high) | at least 3.28 GHz | 3.545 | 3.390 | 3.703 | schematic, `osc` |
| Band overlap (band_overlap) | at least 1 code | 1.61 | 1.11 | 2.04 | schematic, `osc` |
| Device stress (device_stress) | at most 1.95 V | 1.810 | 1.716 | 1.905 | schematic, `osc` |
| Least bandwidth after trim (bandwidth_min) | at least 1.8 MHz | 2.58 | 2.29 | 2.21 | model, `model` |
| Greatest bandwidth after trim (bandwidth_max) | at most 3.5 MHz | 2.65 | 2.40 | 2.29 | model, `model` |
| Phase margin (phase_margin) | at least 55 deg | 61.6 | 63.2 | 60.3 | model, `model` |
| Divider margin (divider_margin) | at least 10 % | 123 | 126 | 114 | schematic divider, `model` |
| Lock error, last 20 cycles (lock_typical, lock_corners) | at most 20 ps | 10.9 | **45.1** | 15.4 | schematic, `loop` |
| Model against transistors (model_agreement) | at most 20 % of the step | 13.5 | **30.2** | **44.6** | schematic and model, `loop` |
| Power of the locked loop (power) | at most 36 mW at tt | 29.2 | 27.5 | 31.8 | schematic, `loop` |
| Output duty cycle (duty_cycle, stretch) | 47 to 53 % | 49.97 | 49.95 | 49.98 | schematic, `loop` |
| Supply spur, 20 mVpp at 5 MHz (supply_spur, stretch) | at most -50 dBc | -48.2 | -62.9 | -44.9 | schematic, `osc` |
| Inter-core phase (core_phase, stretch) | at most 10 deg | 1.50 | 3.25 | 0.72 | schematic, `osc` |
| CPU time of the 1.2 us transistor loop | 12 min budget | 42.5 min | 39.7 min | 42.3 min | `loop` |
| Random jitter (jitter) | at most 1.5 ps at ss | not estimated yet | | | pending |
| Cold lock and relock (cold_lock, relock_step, relock_dropout, relock_searches) | 20 us, 2 us, 5 us, 0 | not run yet | | | pending |
| Reference spur (spur, spur_mismatch) | at most -42 dBc | not run yet | | | pending |
| Logic and flow rows | | not built yet | | | pending |

The project's own rows hold the detector's lock window (`early` clear at plus and minus 0.3 ns and set at plus and
minus 0.7 ns at every corner, and a dead zone of -4.85, -4.64 and -4.65 ps), the bias start-up (0.87, 0.86 and
0.84 us from a 1 us supply ramp) and current (20.1 to 21.2 uA), and the switching pairs' place on the coils'
inner taps (tap-to-tank swing ratio 0.757, 0.756 and 0.760).

Figures in bold miss their limit and stand in the pending list `signoff/pending`, with everything that is not
built yet. The closed loop on transistors settles within 20 ps at tt (10.9 ps) and ff (15.4 ps). At ss it
undershoots further and still shows -40 ps at the end of the 1.2 us run, falling slowly. The phase-domain model
follows the transistors within 13.5% of the step at tt, and not yet at ss and ff. The pending list gives the
causes seen so far.

The transistor loop holds about 600 MOS devices and needs about 13 ms of CPU for each of its 192,000 time points,
so it takes about 40 minutes a corner against a budget of 12. The three corners run side by side, and the whole
sign-off run took 54 minutes on 8 cores. The design note on the loop's run time gives the breakdown.

![Tuning curves at tt](doc/plots/osc_tuning.png)

![Lock transient at tt](doc/plots/loop_lock_tt.png)

Both plots come from the same sign-off run (`make plots` makes them again from `signoff sim` runs at tt).

## How it works

The reference passes through the detector's input buffer to a tristate phase-frequency detector built of kit
flip-flops, whose reset is delayed to close the dead zone. A current-steering charge pump with a replica amplifier
drives a third-order passive filter of res_high_po and cap_mim_m3_1. The pump's unit current is set by a fraction
of the supply across a resistor of R1's kind, so the product Icp R1, and with it the loop bandwidth, moves only
with the supply. A 4-bit trim sets Icp = I0 (1 + code/16) for each band. The filter drives vtune, which tunes
MOS varactors that are AC-coupled to the tank's outer ends.

The oscillator's switching pairs sit on the coils' inner taps and the tank capacitance on the outer ends, so the
devices' capacitance, which moves with the supply, loads a higher-order resonance rather than the fundamental.
Ground-isolating resistors and long channels hold down flicker upconversion. Core A feeds a CML tap buffer, and a
dummy on core B keeps the loads equal. A CML divide-by-2, a CML-to-CMOS converter and four TSPC stages divide by
32, and a second converter drives the serializer's input load (per side, the inputs of two
sky130_fd_sc_hd__clkinv_8 and 30 fF of wire).

The band is chosen by a binary search over {mode, bank} that counts the divided clock. The control logic that runs
it is not built yet, and the rules that it must keep are written down in the Control logic page of the documentation.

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
| `make osc`, `make model` | one bench at tt (`CORNER=ss` or `ff` for another corner) |
| `make pfd-window` | the detector's lock window with errors of plus and minus 0.3 and 0.7 ns at every corner |
| `make tables` | gm/ID and inverter-delay tables swept from the kit's devices into `build/tables` |
| `make plots` | the tuning-curve and lock-transient plots in `doc/plots` |

The development decks in `benches/dev/` close the loop on behavioural blocks and swap transistor blocks in one at
a time. They read the corner's model header from `build/dev/`, which `make dev-headers` writes. A sign-off run
does not need them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the levels above them in `circuits/top/` |
| `benches/` | ngspice decks and bench scripts, and the development decks in `benches/dev/` |
| `model/` | the phase-domain model and the measurement code |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests, `cases/`, `fixtures/` and `faults/` |
