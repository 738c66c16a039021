# Bias current at the crossings of the ranges

The bias is a constant-gm beta multiplier whose PMOS pair runs near weak inversion (units of 200/2, gm/ID 16) with n diffusion (res_generic_nd, 2 x 53.4 um, 3.2 kohm) in the source of the device that is four units wide. A 1:1 NMOS mirror closes the loop, and the PMOS unit device is the diode that every output copies, so the outputs, their gate node and the start-up circuit are as before, with outputs of the same 200/2 size. Near weak inversion the current goes nearly as n UT ln 4 / R, so the resistor's corner enters once and not squared, and the mobility drops out. This design replaced the first beta multiplier, whose res_high_po sat in the source of the wide NMOS device. The spread was mended in the bias block rather than shown harmless in the receiving blocks, because the first multiplier missed its own rows at three of the four crossings and, at ss_cold, left the varactors with a third or less of their tuning slope (26 and 46 MHz/V at the band ends, against 83 and 131 MHz/V at tt_rc_high).

## Cause of the spread

The current of a beta multiplier goes as 1/(mu Cox (W/L) R^2). The first multiplier gave 12.7 uA at ss_cold (ss, -40 C, 1.71 V, high R and C) and 35.5 uA at ff_hot_low (ff, 125 C, 1.71 V, low R and C), against the bias bench's rows of 15 and 25 uA. Two terms moved it in the same direction at each crossing.

| Term | Low end | High end | Runs |
|---|---|---|---|
| res_high_po corner, 1/R^2 | 15.8 uA (tt_rc_high) | 27.8 uA (tt_rc_low) | `make crossings` |
| NMOS mobility less the resistor's tc1, at tt | 15.5 uA (-40 C) | 26.8 uA (125 C) | the design note on the bias current over temperature |

At the sign-off corners the two terms cancel (ss is hot with high R, ff is cold with low R). At the crossings they add.

The kit's resistor models give these sheet resistances, corners and temperature coefficients:

| Resistor | Sheet (ohm/sq) | Corner | tc1 (1/K) |
|---|---|---|---|
| res_high_po | 325 | 13.8% | +0.51e-3 |
| res_xhigh_po | 2000 | 15% | -2.47e-3 |
| res_generic_nd (n diffusion) | 120 | 10% | +1.42e-3 |
| res_generic_pd (p diffusion) | 197 | 15.7% | +1.26e-3 |
| n-well (rnwell model) | 1700 | 27% | +1.48e-3 (tc2 7.8e-6) |
| res_generic_po | 48.2 | 15% | +0.89e-3 |

A current that goes as 1/R^2 needs a resistor whose tc1 is about 2.2e-3 /K to offset the NMOS mobility (an estimate from the current's rise from -40 to 125 C at tt), and no resistor that fits 5 kohm has it. Two resistor types in series give a tc1 between their own, so a mix cannot reach it either. n diffusion has the narrowest corner and a tc1 close to the highest, so it was tried first.

## Failure of n diffusion alone

With n diffusion (2 x 97.5 um) in place of res_high_po and the NMOS core kept, the development runs gave 20.2 uA at tt, 15.55 uA at ss_cold, 16.8 uA at tt_rc_high, 24.96 uA at tt_rc_low and 25.95 uA at ff_hot_low. The ff_hot_low point missed the 25 uA row, because the NMOS mobility still raised the current by 13% from 27 to 125 C after the resistor's tc1 (20.13 to 22.69 uA at tt). The ratio of ff_hot_low to ss_cold was 1.669, above the 1.667 (25/15) that the rows allow, so no resistor length could place both inside.

## Failure of the PMOS side in strong inversion

The resistor was then moved into the PMOS side, with the first multiplier's 20/2 units (Vov 0.22 V) and 2 x 87 um of n diffusion. With the same resistor the current there rises by only 6% from 27 to 125 C at tt (20.13 to 21.36 uA), against 13% in the NMOS core, so in the kit's models the PMOS mobility falls less with heat. Every bias row held at the sign-off corners and the crossings (15.83 uA at ss_cold to 23.86 uA at tt_rc_low). The oscillator bench at ff (`signoff sim signoff/fogel.toml osc --corner ff`) then missed device_stress with 1.953 V against 1.95 V, where the first multiplier had given 1.948 V. The current at ff (-40 C, low R, 1.89 V) had risen from 20.1 to 21.1 uA, because the cold fall of a 1/R^2 current no longer offset its rise at low R. The whole range also left 11 of 135 points outside the rows (14.70 to 26.64 uA).

The PMOS units were widened ten times, to 200/2, which brings them near weak inversion. The current's dependence on R falls from about 1/R^1.6 to about 1/R^1.1 (18.2 and 22.5 uA at tt_rc_high and tt_rc_low against 17.4 and 23.8 uA), and ff comes down to 19.4 uA while ss_cold and ff_hot_low stay where they were.

## Results

By `signoff sim signoff/fogel.toml bias --corner tt` (and `ss`, `ff`), and by `build/venv/bin/python benches/crossings.py run --corners ss_cold ff_hot_low tt_rc_high tt_rc_low --benches bias --jobs 1 --folder build/crossings_bias/bias`, which runs `signoff sim benches/crossings.toml bias --corner CROSSING`:

| Figure | tt | ss | ff | ss_cold | ff_hot_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|---|---|
| bias_ib_min_ua | 20.10 | 19.89 | 19.33 | 15.85 | 23.56 | 18.19 | 22.48 |
| bias_ib_max_ua | 20.21 | 20.01 | 19.42 | 15.92 | 23.71 | 18.28 | 22.60 |
| bias_start_us | 0.899 | 1.129 | 0.852 | 0.958 | 1.114 | 0.898 | 0.901 |
| bias_enable_us | 0.092 | 0.126 | 0.070 | 0.110 | 0.101 | 0.091 | 0.093 |
| bias_off_na | 1.48 | 2.08 | 1.10 | 1.32 | 1.85 | 1.47 | 1.48 |
| bias_power_uw | 364.9 | 342.5 | 369.4 | 273.7 | 406.2 | 330.3 | 408.0 |

Every current lies inside the 15 to 25 uA rows, with 0.85 uA to spare at ss_cold and 1.29 uA at ff_hot_low. The first multiplier gave 20.10 to 20.18 uA at tt, so tt is unchanged within 0.2%. The sign-off corners now lie within 4% of tt, where the first multiplier gave 21.1 uA at ss and 20.1 uA at ff. The wider outputs leak more with enable low (1.1 to 2.1 nA, against 0.1 to 0.2 nA), and the start after enable takes 70 to 126 ns, because the gate line now carries ten 200/2 devices. Neither has a row.

The whole range (`build/venv/bin/python benches/dev/bias_spread.py --jobs 2`, every process corner, nominal, high and low R and C, -40, 27 and 125 C, 1.71, 1.8 and 1.89 V, 135 points) gives 15.22 to 25.31 uA, a start after the ramp of 0.83 to 1.21 us, a start after enable of 70 to 131 ns, 1.1 to 2.1 nA with enable low and 263 to 479 uW. Two points leave the rows, ss with low R at 125 C and 1.8 or 1.89 V (25.15 and 25.31 uA), and neither is a sign-off corner or a crossing. At tt the current is 17.42, 20.10 and 21.76 uA at -40, 27 and 125 C, and the supply moves it by about 1% per 100 mV (19.87 uA at 1.71 V and 20.32 uA at 1.89 V).

## Start time measure

The bench had timed the start to a fixed 18 uA, 90% of the nominal output. At ss_cold and tt_rc_high the settled current lies below 18 uA, so the first multiplier's bias_start_us read none there although the bias started, and the new design's would too. The bench now measures inside its control block and times the start to 90% of each run's own settled current, as the bandgap branch had done. The 2 us row is unchanged.

## Receiving blocks

The oscillator's band ends and the pump bench were run with the new bias at ss_cold and ff_hot_low by `build/venv/bin/python benches/crossings.py run --corners ss_cold ff_hot_low --benches osc_ends pump_crossing --jobs 2 --folder build/crossings_bias/blocks`. The design note on the crossings of the ranges gives the rows. Every band-end row still passes. At ff_hot_low the switching class falls from 0.387 to 0.351 against 0.35, with the hot current at 23.7 uA where it was 35.5 uA. The core's pairs had drawn part of their gm when hot from the first multiplier's rising current, as the bandgap attempt showed, and that margin is now 0.001. At ff_hot_low the pump's charge gain for a -0.1 ns error also falls from 0.799 to 0.777 against 0.8 and its spur rises from -45.9 to -43.5 dBc, because the preset level follows the bias current and the search picks another band. At ss_cold the varactors tune again. With the first multiplier band 11 moved only 13 MHz/V there, and the pump bench's curvature step read its Kvco as -0.05 MHz/V.

The whole oscillator bench was run with the new bias by `signoff sim signoff/fogel.toml osc --corner ff` and `--corner ss`, and `--corner tt`. The earlier figures are the README's, from the sign-off run of c7d9d71.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| fmin_ghz | 2.914 | 2.914 | 2.802 | 2.802 | 3.027 | 3.026 |
| fmax_ghz | 3.474 | 3.474 | 3.346 | 3.352 | 3.608 | 3.608 |
| overlap_codes | 2.48 | 2.48 | 1.56 | 1.54 | 3.34 | 3.22 |
| vpeak_v | 1.871 | 1.871 | 1.773 | 1.772 | 1.948 | 1.944 |
| triode_share_min | 0.407 | 0.407 | 0.377 | 0.370 | 0.425 | 0.427 |
| supply_spur_dbc | -36.5 | -42.3 | -38.5 | -39.4 | -47.9 | -40.6 |
| core_phase_deg | 0.69 | 0.69 | 1.17 | 1.17 | 0.47 | 0.47 |
| mode_errors | 0 | 0 | 0 | 0 | 0 | 0 |

The supply spur is a stretch row and misses in every column. It moves by several dB with the bias, and the cause was not looked into.

The oscillator bench's start state (`benches/osc_nodeset.sp`) still names two nodes of the first multiplier (`xbias.source` and `xbias.xcorer.rb`), which ngspice ignores with a warning, and its `xbias.pgate` level is 0.53 V where the new bias settles at 0.73 V. Every run above converged without stepping. `make start-state` writes the file again. The loop's start seed (`benches/loop_seed.sp`) holds the same two nodes and the same 0.53 V, and `make loop-seed` must write it again before the loop bench is run with this bias.

## What was not run

The model, the loop and the pump's sign-off bench were not run with the new bias. At tt the current is within 0.2% of the first multiplier's, and at ss and ff within 6%. No mismatch run was made.
