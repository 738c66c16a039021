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

RESULTS_TABLE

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

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block a file, and the levels above them in `circuits/top/` |
| `benches/` | ngspice decks and bench scripts, and the development decks in `benches/dev/` |
| `model/` | the phase-domain model and the measurement code |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | pytest tests, `cases/`, `fixtures/` and `faults/` |
