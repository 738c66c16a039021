# Bias current over temperature

The bias is a constant-gm beta multiplier, so its current goes as the inverse of the NMOS mobility and of the resistance squared. At the three sign-off corners these effects cancel, because ss is hot with high R and ff is cold with low R, and every output stays within 20.10 to 21.20 uA. Temperature alone does not cancel, and the crossings show it.

| Run of benches/bias.sp (dev copy, before the 10 fF gate wire load) | bias_ib_ua | bias_ib_min_ua | bias_ib_max_ua | power (uW) |
|---|---|---|---|---|
| tt, -40 C | 15.49 | 15.46 | 15.51 | not read |
| tt, 27 C | 20.14 | 20.10 | 20.18 | 328 |
| tt, 125 C | 26.84 | 26.75 | 26.92 | not read |
| ss, -40 C, 1.71 V, high R | 12.67 | 12.65 | 12.69 | 196 |
| ff, 125 C, 1.71 V, low R | 35.47 | 35.28 | 35.60 | 548 |

The bias starts at both crossings, and enable brings it up in 18 ns (ss, -40 C) and 17 ns (ff, 125 C). At ss and -40 C the output never reaches 18 uA, so `bias_start_us` fails there by design of the measure.

The multiplier's resistor was later moved into the PMOS side and made n diffusion, with the PMOS pair near weak inversion, which holds 15.8 to 23.7 uA at the crossings. The design note on the bias current at the crossings of the ranges gives the figures.

A bandgap current across res_high_po, which held 16.7 to 23.4 uA over every process corner, passive corner, temperature and supply, was tried in its place and not taken. The design note on the bias current over the whole range gives the figures and the reasons.
