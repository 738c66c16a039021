# Bias current over the whole range

The design below was built and measured on a branch and is not the landed bias, which is still the beta
multiplier with start-up that the specification names among the blocks. The bandgap also moved the sign-off
corners that it was meant to leave alone. At ss the oscillator's switching class fell from 0.269 to 0 in band 0,
and at ff, 125 C, 1.71 V the oscillator no longer started in band 0, because its gate overdrive and Vct are the
bias current across res_high_po and the beta multiplier's rising current when hot had held the pairs' gm there.
The spread of the beta multiplier (12.7 to 35.5 uA at the crossings) was later mended inside the beta multiplier
itself, as the design note on the bias current at the crossings of the ranges describes.

The beta multiplier gave a current that goes as the inverse of the NMOS mobility and of the resistance squared. At the three sign-off corners those terms cancelled, but the crossings did not: 12.7 uA at ss, -40 C, 1.71 V with high R, and 35.5 uA at ff, 125 C, 1.71 V with low R, against the bias bench's own rows of 15 and 25 uA. The resistor corner alone moves a 1/R² current by -22% and +38% (15.8 and 27.8 uA at tt with high and low R and C), so no choice of sizes could bring that topology inside the rows.

## Design

The bias is now a current-mode bandgap whose current is a voltage across res_high_po. Two PMOS copies of the output mirror feed nodes A and B. A carries one PNP emitter (sky130_fd_pr__pnp_05v5_W3p40L3p40), and B carries eight in parallel behind R0, so the emitter current is UT ln 8 / R0, which rises with temperature. A resistor R2 from each node to ground adds Vbe / R2, which falls with temperature. An amplifier with an lvt NMOS pair holds A and B equal and drives the mirror gate directly. Every term of the current goes as 1/R, so the resistor corner moves it by -12% and +17% only, and the PTAT and CTAT shares are weighted so that the sum also cancels the resistor's own temperature coefficient (+0.51e-3 /K).

| Device | Size | Role |
|---|---|---|
| xr0 | res_high_po 1 x 15.5 um, 5.4 kohm | about 10 uA of UT ln 8 / R0 at 27 C |
| xr2a, xr2b | 1 x 257 and 1 x 244 um, 84 and 80 kohm | about 9 uA of Vbe / R2 |
| xampa, xampb | nfet_01v8_lvt 20/1 | pair, works from A = 0.55 V (hot) to 0.85 V (cold) |
| xampla, xamplb | pfet_01v8 10/2 | load at the mirror's own density, so the amplifier rests at the gate level |
| xampt, xcoren | nfet_01v8 16/2 | 20 uA tail with 0.1 V of Vdsat for the hot corner |

R2 on B is 5% shorter than on A. While the emitters are still off, both nodes are plain resistors and A = B holds at any current, so the amplifier would have nothing to act on. The shorter R2 puts B below A there, and the amplifier drives the current up into the bandgap state.

The start-up kick pulls the mirror gate down until A passes a regular NMOS threshold (the sense device's gate is on A), which lies above the lvt pair's, so the amplifier always has tail current when the kick lets go. The reason is in the design note on the bias start-up sense.

The subcircuit's ports and its eight 20/2 outputs are unchanged.

## Results

The whole range was run with `python3 benches/dev/bias_spread.py`, which runs the bias bench (`benches/bias.sp`, supply ramp, enable toggle, diode loads) with headers laid out as the sign-off's, at every process corner (tt, ss, ff, sf, fs), with nominal, high and low R and C, at -40, 27 and 125 C and at 1.71, 1.8 and 1.89 V. These are 135 points.

| Figure over the 135 points | Least | Greatest | Where |
|---|---|---|---|
| output current (uA) | 16.70 | 23.36 | ff, high R, -40 C, 1.71 V; ss, low R, 27 C, 1.89 V |
| start after a 1 us ramp, to 90% of the settled current (us) | 0.668 | 0.987 | |
| start after enable (ns) | 18.2 | 34.8 | |
| current with enable low (nA) | 0.097 | 0.194 | |
| power (uW) | 344 | 528 | |

| Spread by one variable, every other one swept | Least (uA) | Greatest (uA) |
|---|---|---|
| nominal R and C | 18.98 | 19.91 |
| high R and C | 16.70 | 17.50 |
| low R and C | 22.02 | 23.36 |
| tt, nominal R and C, 1.8 V, at -40, 27 and 125 C | 19.24 | 19.70 |

Every point lies inside the 15 to 25 uA rows, with 1.7 uA to spare at the bottom and 1.6 uA at the top.

The sign-off corners, by `signoff sim signoff/fogel.toml bias --corner tt` (and `ss`, `ff`):

| Figure | tt | ss | ff |
|---|---|---|---|
| bias_ib_min_ua | 19.61 | 17.40 | 22.31 |
| bias_ib_max_ua | 19.69 | 17.49 | 22.39 |
| bias_start_us | 0.836 | 0.765 | 0.868 |
| bias_enable_us | 0.024 | 0.033 | 0.019 |
| bias_off_na | 0.133 | 0.192 | 0.099 |
| bias_power_uw | 424.5 | 352.7 | 508.0 |

Power at tt rises from 365 to 425 uW, because the bandgap core and its amplifier carry 80 uA where the beta multiplier carried 40 uA.

## Receiving blocks

The pump and oscillator benches were run again with the new bias, by `signoff sim signoff/fogel.toml pump --corner tt` and `signoff sim signoff/fogel.toml osc --corner tt` (and `--corner ss` for the oscillator). The earlier figures are those of the datasheet's last sign-off run.

| Figure | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| osc.fmin_ghz | 2.908 | 2.909 | 2.793 | 2.800 |
| osc.fmax_ghz | 3.487 | 3.489 | 3.349 | 3.359 |
| osc.overlap_codes | 2.02 | 2.02 | 1.30 | 1.27 |
| osc.vpeak_v | 1.816 | 1.807 | 1.716 | 1.716 |
| osc.triode_share_min | 0.340 | 0.339 | 0.269 | 0 |
| osc.tap_swing_ratio | 0.760 | 0.760 | 0.760 | 0.760 |
| osc.mode_errors | 0 | 0 | 0 | 0 |
| osc.supply_spur_dbc | -36.9 | -35.8 | -39.2 | -28.5 |
| osc.core_phase_deg | 0.64 | 0.64 | 1.10 | 1.08 |
| pump.spur_dbc | -60.6 | -60.7 | | |
| pump.spur_dbc, worst of 6 samples | -60.0 | -59.6 | | |
| pump.static_offset_ps | 7.2 | 7.2 | | |
| pump.gain_p100ps | 0.990 | 0.997 | | |
| pump.gain_m100ps | 0.877 | 0.877 | | |

At tt nothing moved beyond a few tenths of a percent. At ss the oscillator's switching class fell to 0 in band 0 and its supply spur rose by 10.7 dB. The core's gate overdrive and Vct are the bias current across res_high_po, and the beta multiplier raised that current with temperature as the inverse of the mobility (21.1 uA at ss, 35.5 uA at ff, 125 C, 1.71 V), which held the pairs' gm when hot. The flat current does not, and at ff, 125 C, 1.71 V the oscillator no longer starts in band 0 (see the design note on the crossings of the ranges). The oscillator's gate bias needs a term of its own that tracks the mobility. The model and loop benches were not run with the new bias.

## Start time measure

The bench used to time the start to a fixed 18 uA, 90% of the old nominal. With high R the settled current is now 17.2 uA at tt, so that level is never reached although the bias starts. The bench now measures inside its control block and times the start to 90% of the run's own settled current (`bias_start_us` and `bias_enable_us`), because a batch-mode measure cannot take another measure's result as its level. The row's limit (2 us) is unchanged.

## What was not run

No mismatch run was made. The amplifier's input offset adds to the PTAT term (about 54 mV of delta Vbe at 27 C), so 1 mV of offset moves the current by about 1%. The supply rejection of the new core was not measured on its own. The oscillator bench's supply-spur row shows it through the regulator and gate bias.
