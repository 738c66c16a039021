# Inverse class-D switching, second attempt

This is the second of three recorded attempts to make the oscillator's cores switch as inverse class-D, where each inner tap rests at ground for half the cycle and rises as a half sine of about π·Vct. It ends without a design change. No variant gave half sines, and every variant that raised the triode share did so by moving a sine into the 0.1 V window, or by moving the band or the power out of their limits. The cells stay as merged, so the bench's figures are those of the first attempt (see Oscillator taps do not rest at ground). The variants are kept in `benches/dev/osc_class_d/` for the third attempt.

The oscillator bench, run again at tt on the unchanged cells with `FOGEL_JOBS=2 signoff sim signoff/fogel.toml osc --corner tt`, gives `triode_share_min` = 0.340 and `tap_low_v` = 0.046 V, as before. It was not rerun at ss or ff.

## How the runs were made

Every run is the oscillator bench's own deck: the bias block, the divider and output buffer as loads, a start from rest with the bench's 250 fC kick, and the bench's operating-point checks. `benches/dev/osc_variant.py` builds it at band 8 with vtune at 0.85 V, puts variant files in place of cells, and prints the bench's figures over the last 4 ns, together with the peak-to-peak of the taps' common mode. The headers come from `benches/dev/headers.py`, so you run that first. Every figure below is at tt unless the table says ss, and each run is one of these commands:

```
python3 benches/dev/headers.py
python3 benches/dev/osc_variant.py tt base
python3 benches/dev/osc_variant.py ss base
python3 benches/dev/osc_variant.py tt bias_replica --stop 24e-9 --cell osc_core=benches/dev/osc_class_d/core_bias_replica.sp
python3 benches/dev/osc_variant.py tt bias_step_065 --stop 24e-9 --cell osc_core=benches/dev/osc_class_d/core_bias_step_065.sp
python3 benches/dev/osc_variant.py tt outer_069 --stop 50e-9 --cell osc_core=benches/dev/osc_class_d/core_outer_069.sp
python3 benches/dev/osc_variant.py tt outer_069_dec100f --stop 40e-9 --cell osc_core=benches/dev/osc_class_d/core_outer_069.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_100f.sp
python3 benches/dev/osc_variant.py tt outer_072_dec100f --stop 40e-9 --cell osc_core=benches/dev/osc_class_d/core_outer_072.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_100f.sp
python3 benches/dev/osc_variant.py tt outer_w1000_075_dec100f --stop 32e-9 --cell osc_core=benches/dev/osc_class_d/core_outer_w1000_075.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_100f.sp
python3 benches/dev/osc_variant.py tt tap_cm_2p_dec40p --stop 24e-9 --cell osc_core=benches/dev/osc_class_d/core_tap_cm_2p.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_40p.sp
python3 benches/dev/osc_variant.py tt tap_cm_2p_dec40p_kick --stop 24e-9 --kick 0.1 --cell osc_core=benches/dev/osc_class_d/core_tap_cm_2p.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_40p.sp
python3 benches/dev/osc_variant.py tt rg_tenth --stop 20e-9 --cell osc_core=benches/dev/osc_class_d/core_rg_tenth.sp
python3 benches/dev/osc_variant.py tt rg_tenth_outer --stop 20e-9 --cell osc_core=benches/dev/osc_class_d/core_rg_tenth_outer.sp
python3 benches/dev/osc_variant.py ss rg_tenth_outer --stop 20e-9 --cell osc_core=benches/dev/osc_class_d/core_rg_tenth_outer.sp
python3 benches/dev/osc_variant.py tt source_decoupled --stop 20e-9 --cell osc_core=benches/dev/osc_class_d/core_source_decoupled.sp
python3 benches/dev/osc_variant.py tt vct_03 --stop 24e-9 --cell osc_reg=benches/dev/osc_class_d/reg_vct_03.sp
python3 benches/dev/osc_variant.py tt vct_04 --stop 24e-9 --cell osc_reg=benches/dev/osc_class_d/reg_vct_04.sp
python3 benches/dev/osc_variant.py tt vct_016 --stop 20e-9 --cell osc_reg=benches/dev/osc_class_d/reg_vct_016.sp
python3 benches/dev/osc_variant.py tt vct_013 --stop 20e-9 --cell osc_reg=benches/dev/osc_class_d/reg_vct_013.sp
python3 benches/dev/osc_variant.py tt inverter_dc --stop 30e-9 --level benches/dev/osc_class_d/level_floating_centre.sp --cell osc_core=benches/dev/osc_class_d/core_inverter_dc.sp --cell osc_reg=benches/dev/osc_class_d/reg_supply_10.sp
python3 benches/dev/osc_variant.py tt inverter_lvt_07 --stop 24e-9 --accept-stepping --level benches/dev/osc_class_d/level_floating_centre.sp --cell osc_core=benches/dev/osc_class_d/core_inverter_lvt_07.sp
python3 benches/dev/osc_variant.py tt base --ac
python3 benches/dev/osc_variant.py tt pair_off --ac --cell osc_core=benches/dev/osc_class_d/core_pair_off.sp
python3 benches/dev/osc_variant.py tt pair_off_dec100f --ac --cell osc_core=benches/dev/osc_class_d/core_pair_off.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_100f.sp
python3 benches/dev/osc_variant.py tt tap_cm_2p_pair_off_dec40p --ac --cell osc_core=benches/dev/osc_class_d/core_tap_cm_2p_pair_off.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_40p.sp
python3 benches/dev/osc_variant.py tt tap_cm_2p_fixed --stop 24e-9 --cell osc_core=benches/dev/osc_class_d/core_tap_cm_2p.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_40p.sp --cell osc_bank=benches/dev/osc_class_d/bank_fixed_small.sp
python3 benches/dev/osc_variant.py tt rg_tenth_outer_tap_cm_2p_fixed --stop 24e-9 --cell osc_core=benches/dev/osc_class_d/core_rg_tenth_outer_tap_cm_2p.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_40p.sp --cell osc_bank=benches/dev/osc_class_d/bank_fixed_small.sp
python3 benches/dev/osc_variant.py tt outer_bias_plus_tap_cm_2p_fixed --stop 24e-9 --cell osc_core=benches/dev/osc_class_d/core_outer_bias_plus_tap_cm_2p.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_40p.sp --cell osc_bank=benches/dev/osc_class_d/bank_fixed_small.sp
python3 benches/dev/osc_variant.py tt ideal_drive --stop 16e-9 --cell osc_core=benches/dev/osc_class_d/core_ideal_drive.sp
python3 benches/dev/osc_variant.py tt ideal_drive_tap_cm_2p_fixed --stop 16e-9 --cell osc_core=benches/dev/osc_class_d/core_ideal_drive_tap_cm_2p.sp --cell osc_reg=benches/dev/osc_class_d/reg_decoupling_40p.sp --cell osc_bank=benches/dev/osc_class_d/bank_fixed_small.sp
python3 benches/dev/osc_variant_plot.py doc/plots/osc_class_d_attempt_2.png base_tt rg_tenth_outer_tap_cm_2p_fixed_tt outer_bias_plus_tap_cm_2p_fixed_tt ideal_drive_tt
```

The tap_cm_2p_fixed, rg_tenth_outer_tap_cm_2p_fixed and outer_bias_plus_tap_cm_2p_fixed runs were also made at ss and ff, with `ss` or `ff` in place of `tt`.

Each variant file says in its second line how it differs from the cell. Several hold ideal sources (a bias step, a supply, a common-mode loop), which are probes of what the circuit could do and never belong in a cell.

## Common mode of the taps

The `--ac` runs drive 0.5 A into each of core A's taps, so the taps' voltage reads as their common-mode impedance in ohms.

| Run | 4 GHz | 5 GHz | 6 GHz | 7 GHz | 9 GHz |
|---|---|---|---|---|---|
| base, pair biased as in the cell | 0.99 | 0.92 | 1.82 | 2.68 | 4.86 |
| pair_off | 1.07 | 1.16 | 2.86 | 5.47 | 20.3 |
| pair_off_dec100f, 0.1 pF at each centre tap | 18.9 | 15.1 | 12.5 | 10.6 | 8.1 |
| tap_cm_2p_pair_off_dec40p, 2 pF a tap, 40 pF at each centre tap | 3.43 | 8.12 | 18.2 | 12.3 | 4.85 |

With 10 pF at each centre tap, the coils' 126 pH of common-mode inductance is in series resonance with the decoupling near 4.5 GHz. The taps' common mode therefore sees 1 to 3 ohm at 2 f0 (5.8 to 7 GHz over the bands), whether the pair conducts or not, and its parallel resonance with the capacitance on the taps' common mode sits near 9 GHz. Half sines at Vct = 0.2 V carry about 0.13 V of second harmonic in the taps' common mode, which at 2 ohm would take about 65 mA. A parallel resonance at 2 f0 needs capacitance at the taps themselves, because capacitance at the centre tap only forms a series branch that is less inductive than the coil. Cutting the decoupling to 0.1 pF leaves about 2 pF, 12.5 ohm at 6 GHz. Adding 2 pF a tap with 40 pF of decoupling gives 18 ohm at 6 GHz, but that capacitance also loads the differential tank, and band 8 falls from 3.17 to 2.64 GHz. Cutting the fixed tank capacitors from 0.61 pF to about 0.05 pF (core A) brings band 8 back to 3.18 GHz, which leaves almost no fixed capacitance to trim the range with.

## Transient runs

The share is the bench's `triode_share` (least share of a period with the drain within 0.1 V of the source), "CM" is the peak-to-peak of the mean of ta_p and ta_n, and the power is the bench's, for the oscillator and its regulator from vdda.

| Run | Change from the cells | Taps (V) | CM (mV) | Share | f (GHz) | Power (mW) |
|---|---|---|---|---|---|---|
| base | none | 0.066 to 0.347 | 8 | 0.356 | 3.172 | 10.2 |
| base, ss | none | 0.101 to 0.393 | 6 | 0.296 | 3.039 | 11.7 |
| bias_replica | gate bias at the threshold replica (about 0.67 V) | no start | | | | |
| bias_step_065 | bias stepped from 0.79 to 0.65 V after start | 0.121 to 0.410 | 24 | 0 | 3.196 | 8.2 |
| outer_069 | gates on the opposite outer ends, bias stepped to 0.69 V | 0.137 to 0.345 | 5 | 0 | 3.098 | 5.8 |
| outer_069_dec100f | the same, 0.1 pF at each centre tap | 0.102 to 0.364 | 24 | 0.154 | 3.108 | 7.1 |
| outer_072_dec100f | the same, bias stepped to 0.72 V | 0.075 to 0.362 | 21 | 0.280 | 3.094 | 8.4 |
| outer_w1000_075_dec100f | pairs 1000 um with 13.4 pF of coupling, bias stepped to 0.75 V | 0.065 to 0.375 | 24 | 0.421 | 2.424 | 16.4 |
| tap_cm_2p_dec40p | 2 pF a tap, 40 pF at each centre tap | 0.105 to 0.293 | 4 | 0.274 | 2.637 | 10.4 |
| tap_cm_2p_dec40p_kick | the same, 10 pC kick | 0.107 to 0.290 | 4 | 0.267 | 2.637 | 10.2 |
| rg_tenth | R_G a tenth of the cell's | 0.019 to 0.427 | 27 | 0.345 | 3.171 | 16.6 |
| rg_tenth_outer | the same, gates on the opposite outer ends | 0.013 to 0.438 | 33 | 0.357 | 3.056 | 16.7 |
| rg_tenth_outer, ss | the same | 0.020 to 0.513 | 33 | 0.326 | 2.935 | 20.7 |
| source_decoupled | 10 pF across each R_G | 0.069 to 0.347 | 10 | 0.351 | 3.174 | 10.2 |
| vct_03 | Vct 0.3 V | 0.080 to 0.520 | 21 | 0.295 | 3.174 | 12.9 |
| vct_04 | Vct 0.4 V | 0.098 to 0.679 | 35 | 0.262 | 3.177 | 15.7 |
| vct_016 | Vct 0.16 V | 0.065 to 0.256 | 4 | 0.422 | 3.171 | 9.2 |
| vct_013 | Vct 0.13 V | 0.071 to 0.190 | 1 | 0.517 | 3.167 | 8.8 |
| tap_cm_2p_fixed | 2 pF a tap, 40 pF at each centre tap, fixed tank capacitors cut to 0.05 pF | 0.075 to 0.328 | 3 | 0.340 | 3.180 | 10.4 |
| tap_cm_2p_fixed, ss | the same | 0.115 to 0.371 | 2 | 0.258 | 3.050 | 11.8 |
| tap_cm_2p_fixed, ff | the same | 0.063 to 0.283 | 6 | 0.347 | 3.333 | 8.5 |
| rg_tenth_outer_tap_cm_2p_fixed | rg_tenth_outer with the changes of tap_cm_2p_fixed | 0.016 to 0.456 | 53 | 0.377 | 3.057 | 16.2 |
| rg_tenth_outer_tap_cm_2p_fixed, ss | the same | 0.029 to 0.538 | 62 | 0.341 | 2.940 | 20.2 |
| rg_tenth_outer_tap_cm_2p_fixed, ff | the same | 0.010 to 0.375 | 32 | 0.392 | 3.189 | 12.4 |
| outer_bias_plus_tap_cm_2p_fixed | gates on the opposite outer ends, gate bias 35 mV higher, the changes of tap_cm_2p_fixed | 0.057 to 0.378 | 22 | 0.405 | 3.052 | 12.5 |
| outer_bias_plus_tap_cm_2p_fixed, ss | the same | 0.089 to 0.432 | 21 | 0.361 | 2.937 | 14.5 |
| outer_bias_plus_tap_cm_2p_fixed, ff | the same | 0.039 to 0.332 | 16 | 0.417 | 3.184 | 10.5 |
| ideal_drive | ideal gate drive, 0.6 V plus 4 times the taps' difference | 0.022 to 0.178 | 51 | 0.465 | 2.950 | 4.6 |
| ideal_drive_tap_cm_2p_fixed | the same with the changes of tap_cm_2p_fixed | 0.015 to 0.136 | 45 | 0.689 | 2.991 | 4.1 |

With the pairs as transistors, the taps swing as sines in antiphase in every run. The taps' common mode moves by at most 62 mV, against about 0.31 V peak-to-peak for half sines at Vct = 0.2 V. The plot shows the last nanosecond of core A at tt for four of the runs.

![Taps of core A at tt in band 8](../plots/osc_class_d_attempt_2.png)

The common-mode capacitors alone change nothing once the band is restored (tap_cm_2p_fixed). Together with more drive (rg_tenth_outer_tap_cm_2p_fixed), the bottoms flatten near 0.01 to 0.03 V and the common mode rises at the peaks, which is the inverse class-D direction, but the taps peak at 2.15·Vct rather than π·Vct, ss still misses 0.35, and the power rises by 6 to 8.5 mW.

The ideal gate drive is a probe of the network, not a design. With it the same 300 um pairs hold each tap near 0.02 V for about half the cycle, but the free tap stops at about twice the centre tap's voltage, because the taps' common mode is held, and the centre taps sag to 0.06 to 0.1 V, because the regulator cannot supply both devices at the crossing. The waveform is then nearer a square wave than half sines.

## Cause

Two things are missing, and the pairs supply neither. The first is drive. The pair works as a transconductor, not as a switch. Its gates are AC-coupled from a tap that swings about Vct, so at Vct = 0.2 V a gate rises at most about 0.8·(π − 1)·Vct = 0.34 V above its bias even in the ideal waveform. With the bias above threshold, both devices conduct at the crossing and hold the common mode (the pair halves the common-mode impedance at 1 GHz). With the bias at or below threshold, the devices conduct less, the amplitude falls (bias_step_065, outer_069), and at the replica itself the core does not start. No second, switching state was found, neither from rest nor from a 10 pC kick. Everything that adds drive flattens the bottoms. R_G at a tenth of its value takes the taps' minimum from 0.066 V to 0.012 to 0.019 V. This works through the DC drop across R_G (37 mV, which the pair loses from its gate drive), not through its impedance at 2 f0, because 10 pF across R_G changes nothing. It costs 6.5 mW at tt and 9 mW at ss, and it gives up part of R_G's isolation, so it was not taken. Wider pairs and a higher Vct add drive too, but move the band or the power beyond their limits, and a higher Vct raises the taps' mean faster than their swing, so the share falls.

The second is a free common mode at 2 f0. The 10 pF decoupling and the coils' 126 pH hold the taps' common mode at about 2 ohm, so even under the ideal drive the free tap stops near twice Vct. Common-mode capacitors at the taps raise that impedance, but they leave no fixed tank capacitance and change nothing without more drive.

The share alone does not show the switching class. Lowering Vct to 0.16 V and 0.13 V raises it to 0.422 and 0.517 at tt while the taps' minimum stays at 0.065 to 0.071 V, because the whole sine moves into the 0.1 V window. outer_bias_plus_tap_cm_2p_fixed reaches 0.405, 0.361 and 0.417 in band 8 at tt, ss and ff while the taps stay 0.04 to 0.09 V above ground, because the common source rises with the pair's current and the window is counted from the source. Neither was taken.

## Inverters on the taps

DC cross-coupled inverters (NMOS 300 um, PMOS 600 um) with the coils' centre taps left floating do not start from a supply near 1.04 V. The taps rest at 0.47 V and the oscillator draws about 0.1 mA, because both devices stay below threshold there. With AC-coupled gates, a standard PMOS whose gate is held at 0 V does not conduct from 0.6 V, and without a common-mode loop the taps settle at 0 V. LVT PMOS pull-ups (600 um, L = 0.35 um) from an ideal 0.7 V supply, with an ideal common-mode loop on the NMOS bias, start and swing the taps from 0.055 to 0.664 V as a sine, with a share of 0.300 at 2.751 GHz. In that run the regulator was unloaded, so the varactor bias was off its design point, and the operating point needed gmin stepping, which the bench would refuse. Its frequency is therefore not comparable with the others.

## For the next attempt

The runs point to a pair driven harder than a tap can drive it at Vct = 0.2 V, together with a common-mode resonance at 2 f0 of about 2 pF at each tap and 40 pF or more at each centre tap, taken out of the fixed tank capacitance. The regulator must then supply the pair's current at the crossing without the centre taps sagging. The inverter way needs a PMOS that conducts from a low supply (LVT, or a gate bias below ground), a common-mode loop that sets the taps' DC level, and the supply and loop built from transistors in osc_reg.
