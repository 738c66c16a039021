# Inverse class-D switching, third attempt

This is the third recorded attempt to make the oscillator's cores switch as inverse class-D. It lands. The pairs now clamp each inner tap within 10 to 30 mV of ground for about 40% of every cycle at every corner, and the taps' common mode carries a visible second harmonic. The waveform is still not the ideal one. The free tap peaks at about 2.2·Vct rather than π·Vct, because the coils' common-mode network cannot let the taps' mean move far enough (see On paper).

## What changed

| Cell | Change | Reason |
|---|---|---|
| `osc_core` | pair gates coupled from the opposite outer ends instead of the opposite taps | the ends swing 1/0.75 times the taps, so the gates swing far enough to switch |
| `osc_core` | R_G a tenth of its value (w = 400 um and 460 um) | its 37 mV drop came straight off the gates' drive |
| `osc_core` | gate bias 6.5 kohm above the replica instead of 5 kohm (about 30 mV more) | holds the share at ss |
| `osc_core` | 1.3 pF (core A) and 1.5 pF (core B) of MIM from each tap to ground | tunes the taps' common mode near 2 f0 |
| `osc_core` | fast settle of the gate bias after enable | see Gate bias after enable |
| `osc_core` | varactor bias resistors 44 kohm instead of 49 kohm (0.09 V lower) | brings the bands' centres back to the preset, see Tuning |
| `osc_reg` | reference resistor 8.5 kohm, so Vct is about 0.175 V at tt | Vct is 20 uA into res_high_po, so it reads 0.21 to 0.25 V at ss, where R is high |
| `osc_reg` | 40 pF of decoupling at each centre tap instead of 10 pF | keeps the coils' common-mode branch inductive at 2 f0 |
| `osc_reg` | error amplifier at 240 uA instead of 40 uA | Vct settles within about 12 ns of the cores' start instead of 50 ns |
| `osc_bank` | fixed tank capacitors 0.17 pF and 0.2 pF instead of 0.61 pF and 0.71 pF | makes room for the tap capacitors and the gate coupling on the ends |

No port changed, so the levels and benches are as before.

## On paper

Each core of an ideal inverse class-D oscillator draws I = π²·Vct/(2·n²·Rp) with n = 0.75. At Vct = 0.175 V this is 3.5 mA for core A (Rp about 440 ohm) and 4.0 mA for core B (about 380 ohm), 13.6 mW from 1.8 V for both. The oscillator with its regulator draws 16.1 mW at tt in the runs below (10.2 mW before), the rest being the pairs' conduction near the crossings and the regulator's own 0.7 mW. The IP's power was 20.8 mW in the last loop run, so about 26.7 mW is expected against the 36 mW row. The loop bench, which measures it, was not run.

Half sines of peak π·Vct give the taps' mean a second harmonic of 2·Vct/3, 0.117 V at Vct = 0.175 V. The coils' inner segments give the common mode 126 pH with 0.7 ohm in series. With 40 pF at the centre tap the branch acts as 110 pH at 6.4 GHz, and a parallel resonance there needs 5.6 pF of common-mode capacitance at the taps. About 2.5 pF is there already (the pairs' drains, the coupling capacitors and the outer ends' share through the outer segments), and the tap capacitors add 2.6 pF. The branch's Q is about 7 at 6.4 GHz, so the resonance peaks near 36 ohm, and holding 0.117 V of second harmonic across it takes about 3.2 mA at 2 f0, as much as the core's DC current. That current must come from the pairs, which draw it only through the dip in their summed current at the crossings. The common mode therefore moves by 40 to 100 mV peak-to-peak in the runs, not the 0.275 V of ideal half sines, and the free tap peaks near 2.2·Vct.

The gates now see 0.9 of the opposite end's swing, which at tt runs from about -0.05 to 0.5 V around Vct. A gate therefore falls about 0.2 V below its bias while its own tap is free and rises about 0.3 V above it while the opposite end peaks, so the on device is in deep triode and clamps its tap, and the off device conducts little. Near the crossings both gates sit close to their bias, which is where the pairs still draw the current that the ideal switch would not.

## How the runs were made

Every transient below is the oscillator bench's own deck through `benches/dev/osc_variant.py` (see Inverse class-D switching, second attempt), at band 8 and vtune 0.85 V unless the row says otherwise, 24 ns from rest with figures over the last 4 ns. The variant files are in `benches/dev/osc_class_d/`. Those named `before_attempt_3` are the cells as they stood before this attempt, and every other variant of this attempt is a change of those. Run `python3 benches/dev/headers.py` first. Each row is one command:

```
D=benches/dev/osc_class_d
O="--cell osc_core=$D/core_before_attempt_3.sp --cell osc_reg=$D/reg_before_attempt_3.sp --cell osc_bank=$D/bank_before_attempt_3.sp"
A="--cell osc_core=$D/core_outer_rg_tenth.sp --cell osc_reg=$D/reg_before_attempt_3.sp --cell osc_bank=$D/bank_fixed_16.sp"
B="--cell osc_core=$D/core_outer_rg_tenth_bias_plus.sp --cell osc_reg=$D/reg_vct_017.sp --cell osc_bank=$D/bank_fixed_16.sp"
C="--cell osc_core=$D/core_outer_rg_tenth_bias_plus_tap_cm.sp --cell osc_reg=$D/reg_vct_017_decoupling_40p.sp --cell osc_bank=$D/bank_fixed_8.sp"
python3 benches/dev/osc_variant.py tt before --stop 24e-9 $O
python3 benches/dev/osc_variant.py tt outer_rg_tenth --stop 24e-9 $A
python3 benches/dev/osc_variant.py tt outer_rg_tenth_bias_plus --stop 24e-9 $B
python3 benches/dev/osc_variant.py ss outer_rg_tenth_bias_plus_band0 --band 0 --stop 24e-9 $B
python3 benches/dev/osc_variant.py tt tap_cm --stop 24e-9 $C
python3 benches/dev/osc_variant.py ss tap_cm_band0 --band 0 --stop 24e-9 $C
python3 benches/dev/osc_variant.py tt attempt3 --stop 24e-9
python3 benches/dev/osc_variant.py ss attempt3_band0 --band 0 --stop 24e-9
python3 benches/dev/osc_variant.py ff attempt3_band15 --band 15 --stop 24e-9
python3 benches/dev/osc_variant_plot.py doc/plots/osc_class_d_attempt_3.png before_tt outer_rg_tenth_tt tap_cm_tt attempt3_tt
```

The rows at ss and ff without a band use the same commands with `ss` or `ff` in place of `tt`. The attempt3 rows use the cells as merged, and so does the impedance run (`python3 benches/dev/osc_variant.py tt attempt3 --ac`).

## Transient runs

"CM" is the peak-to-peak of the mean of ta_p and ta_n, the share is the bench's `triode_share`, and the power is the oscillator's with its regulator from vdda.

| Run | Corner | Taps (V) | CM (mV) | Share | f (GHz) | Power (mW) |
|---|---|---|---|---|---|---|
| before | tt | 0.066 to 0.348 | 8 | 0.355 | 3.172 | 10.2 |
| before | ss | 0.101 to 0.393 | 6 | 0.296 | 3.039 | 11.7 |
| outer_rg_tenth | tt | 0.011 to 0.440 | 35 | 0.359 | 3.178 | 16.2 |
| outer_rg_tenth | ss | 0.017 to 0.518 | 36 | 0.328 | 3.057 | 20.1 |
| outer_rg_tenth_bias_plus | tt | 0.005 to 0.412 | 38 | 0.380 | 3.172 | 19.0 |
| outer_rg_tenth_bias_plus | ss | 0.013 to 0.440 | 35 | 0.358 | 3.045 | 24.4 |
| outer_rg_tenth_bias_plus | ff | 0.006 to 0.339 | 28 | 0.403 | 3.304 | 13.7 |
| outer_rg_tenth_bias_plus, band 0 | ss | 0.018 to 0.419 | 25 | 0.353 | 2.813 | 24.9 |
| tap_cm | tt | 0.015 to 0.466 | 86 | 0.418 | 3.204 | 17.3 |
| tap_cm | ss | 0.027 to 0.522 | 97 | 0.395 | 3.081 | 23.3 |
| tap_cm | ff | 0.010 to 0.367 | 55 | 0.437 | 3.334 | 12.6 |
| tap_cm, band 0 | ss | 0.026 to 0.475 | 73 | 0.379 | 2.856 | 24.3 |
| attempt3 | tt | 0.015 to 0.389 | 57 | 0.425 | 3.164 | 16.1 |
| attempt3 | ss | 0.028 to 0.436 | 67 | 0.401 | 3.038 | 21.7 |
| attempt3 | ff | 0.010 to 0.337 | 43 | 0.439 | 3.294 | 12.5 |
| attempt3, band 0 | ss | 0.029 to 0.411 | 52 | 0.385 | 2.819 | 22.8 |
| attempt3, band 15 | ff | 0.010 to 0.345 | 50 | 0.447 | 3.514 | 11.8 |

The outer coupling with a small R_G is what makes the pairs switch. The bottoms flatten within 5 to 20 mV of ground, where before they stopped at 66 to 101 mV. It misses 0.35 at ss alone, because Vct rises with the resistor corner to about 0.25 V there and the taps' mean moves up faster than their swing. A lower Vct and 30 mV more gate bias bring ss to 0.353 in band 0, too close to the row. The tap capacitors add 0.026 to 0.038 to the share at every corner and cut the power by 0.6 to 1.7 mW, because the common mode can now rise at the peaks and the pairs conduct less at the crossings. The tap_cm runs still carry the slow regulator, so their Vct had not settled by 24 ns (0.19 to 0.21 V at tt against 0.175 V). The merged cells have the faster amplifier and settle, which is why the attempt3 rows draw less and read a slightly higher share at tt.

![Taps of core A at tt in band 8](../plots/osc_class_d_attempt_3.png)

The common-mode impedance of the merged cells at their operating point, from the `--ac` run, is 3.9 ohm at 6 GHz and peaks at 4.6 ohm near 7 GHz. At rest both pairs conduct and load the common mode with their 1/gm, so this small-signal figure says little about the switching cycle, in which one device of each pair is off.

## Sign-off runs

The start state and the trim table were made again from the model bench at tt (`make start-state`, then `build/venv/bin/python benches/trim_table.py --run build/signoff/fogel.sim.model/spec/model/tt`), and the oscillator bench was run at each corner with `FOGEL_JOBS=1 signoff sim signoff/fogel.toml osc --corner tt` (ss and ff with `--out` folders of their own, so that two could run side by side). The figures before this attempt are those of the last full sign-off run, as the overview's results table lists them.

| Row | Limit | tt | ss | ff | tt, ss, ff before this attempt |
|---|---|---|---|---|---|
| switching_class | at least 0.35 | 0.407 | 0.377 | 0.425 | 0.340, 0.269, 0.342 |
| tap_low_v (printed) | | 0.009 V | 0.019 V | 0.007 V | 0.046, 0.069, 0.036 V |
| range_low | at most 3.12 GHz | 2.914 | 2.802 | 3.027 | 2.908, 2.793, 3.039 |
| range_high | at least 3.28 GHz | 3.474 | 3.346 | 3.608 | 3.487, 3.349, 3.644 |
| band_overlap | at least 1 code | 2.48 | 1.57 | 3.34 | 2.02, 1.30, 2.82 |
| device_stress | at most 1.95 V | 1.870 | 1.773 | 1.948 | 1.816, 1.716, 1.900 |
| mode_errors | 0 | 0 | 0 | 0 | 0, 0, 0 |
| series_resonance_taps | at most 0.9 | 0.766 | 0.767 | 0.765 | 0.760, 0.760, 0.761 |
| core_phase (stretch) | at most 10 deg | 0.69 | 1.17 | 0.47 | 0.64, 1.10, 0.42 |
| supply_spur (stretch) | at most -50 dBc | -39.6 | -38.5 | -47.9 | -36.9, -39.2, -26.5 |
| vct_v (printed) | | 0.178 V | 0.222 V | 0.152 V | |
| core_power_mw (printed) | | 14.4 | 20.6 | 12.1 | |

Every oscillator row holds at every corner. The ff stress is the closest, with 2 mV of margin. It is S1's gate (mode_on at 1.89 V) against a_n in the mode-switch run of band 7, with a_n dipping to about -58 mV. The supply spur stays a miss at every corner, 2.7 dB better than before at tt, 0.7 dB worse at ss and 21 dB better at ff, and no cause of the change was isolated. The outer ends of an inverse class-D core dip below ground by design (about -0.52·Vct for ideal half sines), and here they reach about -0.3·Vct. The oscillator's own share of the power rises by about 6 mW at tt (16.1 against 10.2 mW in the dev runs at band 8). The IP's power row was not rerun, because it comes from the loop bench, which was not run.

## Tuning

The first bench runs of the new cores found the bands' centres moved up the vtune window, to 0.925 to 0.95 V at tt against the preset of 0.848 V (and from about 0.86 V to 0.88 to 0.90 V at ff). The model bench at tt then missed bandwidth_min with 1.73 MHz, because the search put 100 MHz in band 10, which locked at 0.737 V, low on the varactor's S-curve, with Kvco 140 MHz/V. The varactor bias resistors were cut from 49 to 44 kohm, which lowers the bias by about 0.09 V. The bands' centres are now 0.837 to 0.850 V at tt, and the model bench at tt (`signoff sim signoff/fogel.toml model --corner tt`) reads:

| Row | Limit | tt |
|---|---|---|
| bandwidth_min | at least 1.8 MHz | 2.30 |
| bandwidth_max | at most 3.5 MHz | 2.67 |
| phase_margin | at least 55 deg | 59.7 |
| divider_margin | at least 10 % | 127.8 |
| cold_lock | at most 20 us | 13.4 |
| relock_step | at most 2 us | 0.86 |
| relock_dropout | at most 5 us | 1.75 |
| relock_searches | 0 | 0 |

That run used the trim table of the run before it (codes 3 and 4), made from tt alone. The same generator made code 2 for bands 0 to 13 and 3 for bands 14 and 15 from this run. The main line's generator has since changed to choose each band's code over the three corners and the references that use it, and its table, made for the cells before this attempt, is the one in the tree after the merge. The table must be made again for these cells with `make trim-table`, which runs the model bench at all three corners, and that was not done, so the model rows with the merged table are not measured.

## Gate bias after enable

The pairs' gate bias passes through 100 kohm into about 19 pF (2 pF at vgf and the coupling capacitors behind the gate resistors), so after enable it took about 10 us to settle, against 16 reference cycles before the search. A copy of the bias branch at 20 times its current (a 200 um replica with 20 times less resistance, fed from vdda through 1.1 kohm) now drives vgf for about 0.5 us after en rises. An RC of 200 kohm and 4 pF on en, and an inverter with L = 1 um, set the window, and two series switches on each side cut the copy off from vdda and from vgf outside it. At DC the window is closed, so every bench that starts with en high sees the cell as before. `benches/dev/osc_bias_settle.py` runs the core alone with its tank nodes at Vct and an ideal 20 uA bias, and prints the error of vgf and of one pair gate against the settled bias:

| Gate of xm1a, error after enable | 0.5 us | 1 us | 2 us | 5 us |
|---|---|---|---|---|
| filter alone, tt | -665 mV | -533 mV | -343 mV | -90 mV |
| with the fast settle, tt | -19 mV | -17 mV | -11 mV | -3 mV |
| with the fast settle, ss | -68 mV | -60 mV | -43 mV | -15 mV |
| with the fast settle, ff | +33 mV | +24 mV | +14 mV | +2 mV |

The commands were `python3 benches/dev/osc_bias_settle.py fast`, and for the filter alone `git show d4c0ea9:circuits/osc_core.sp > build/dev/core_filter_only.sp` followed by `python3 benches/dev/osc_bias_settle.py filter_only --cell build/dev/core_filter_only.sp` (the cell just before the fast settle). The copy's current comes from a resistor, so it follows vdda and the resistor corner, which leaves the ss error at about 60 mV until the filter takes over. Two development runs at tt in band 8, with the bias resistor 0.2 kohm (4 mV) apart, moved the frequency by about -160 MHz/V of gate bias, so 60 mV is about 10 MHz, or 0.3%. A copy fed from a mirror of the bias current was tried and settled worse, because its own reference is the bias branch that is still charging. The window itself was not checked in a start-up of the whole loop.

This copy has since been replaced by copies made of unit devices, and the regulator's reference and the varactor biases got fast settles of their own. Runs of the whole oscillator after enable showed that the gate bias was not the largest error (see Oscillator settling after enable).
