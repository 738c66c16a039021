# The oscillator with the extracted bank

Once the bank was drawn, the oscillator bench simulated its extraction in place of the schematic. Magic's extraction (`parasitics = "c"`, `signoff extract` on the layout of commit a2fd8bc) adds about 2 pF of wiring capacitance to the bank, most of it on the supplies and control lines. Each tank end carries 86 to 103 fF of it: about 22 fF to ground, 19.6 fF between a_p and b_p and between a_n and b_n, 9 fF between a_p and b_n and between a_n and b_p, 8 fF between a_p and a_n, and 6 to 13 fF to the bottom plates of the largest bank bits.

## First run: bands 2% low, range_high missed at ss

The oscillator bench on the layout of commit a2fd8bc, whose capacitors were still the schematic's, read every band 1.9 to 2.5% below the sign-off run of cad8d18 (`signoff sim signoff/fogel.toml osc --corner X`, one job per corner). Band 15 reached 3.2672 GHz at ss, 1.3 V, below the 3.28 GHz of range_high, where the schematic had 3.349 GHz. The wiring between the cores also raised the step between the modes, because the a_p to b_p wiring adds to Cc in mode 0.

## Fix: fixed and coupling capacitors trimmed

The capacitance of each core's port at 3.2 GHz was read at codes 0 and 7 in both modes, with the bank bench's drive (a development copy of `benches/bank_q.sp` that prints each port's capacitance, run with `signoff sim` at tt, ss and ff), on the extracted bank and on the schematic bank of cad8d18. The fixed capacitors were cut so that the two bands at the mode boundary (band 7, mode 0 at code 7, and band 8, mode 1 at code 0) keep their capacitance, and Cc was cut by the extra mode step. At tt the ports then read within 2.4 fF of the schematic bank at those two bands, 10 fF above it at band 15 and 14 fF below it at band 0.

| Capacitor | Before | After |
|---|---|---|
| Cf of core A (xcfa) | 9.0 um, 170 fF | 7.68 um, 125 fF |
| Cf of core B (xcfb) | 9.73 um, 200 fF | 8.28 um, 145 fF |
| Cc (xccp, xccn) | 10.22 um, 217 fF | 9.66 um, 195 fF |

The oscillator bench on commit 9c22bf3 then reads, against the schematic figures of the sign-off run of cad8d18:

| Row | tt | ss | ff |
|---|---|---|---|
| range_low (GHz) | 2.922 (2.909) | 2.821 (2.802) | 3.023 (3.017) |
| range_high (GHz) | 3.450 (3.469) | 3.337 (3.349) | 3.565 (3.593) |
| band_overlap (codes) | 2.48 (2.28) | 1.48 (1.31) | 2.78 (2.88) |
| device_stress (V) | 1.813 (1.813) | 1.723 (1.722) | 1.897 (1.897) |
| Kvco of the band nearest 3.2 GHz (MHz/V) | 199.8, band 9 (203) | 163.0, band 12 (165) | 258.8, band 5 (261) |

## Tank capacitance per band, extracted against schematic

The same circuits (commit 9c22bf3) at tt, once with the extracted bank and once with `--schematic`. Each band's frequency is the oscillator bench's band centre, and the ratio of tank capacitance is the square of the ratio of frequencies.

| Band | Schematic (GHz) | Extracted (GHz) | Shift (%) | Tank capacitance, extracted / schematic |
|---|---|---|---|---|
| 0 | 3.0217 | 2.9651 | -1.87 | 1.0385 |
| 1 | 3.0494 | 2.9895 | -1.96 | 1.0405 |
| 2 | 3.0768 | 3.0137 | -2.05 | 1.0423 |
| 3 | 3.1057 | 3.0390 | -2.15 | 1.0443 |
| 4 | 3.1347 | 3.0652 | -2.22 | 1.0458 |
| 5 | 3.1650 | 3.0917 | -2.31 | 1.0479 |
| 6 | 3.1950 | 3.1183 | -2.40 | 1.0498 |
| 7 | 3.2269 | 3.1457 | -2.51 | 1.0523 |
| 8 | 3.2322 | 3.1751 | -1.77 | 1.0363 |
| 9 | 3.2648 | 3.2038 | -1.87 | 1.0385 |
| 10 | 3.2969 | 3.2326 | -1.95 | 1.0401 |
| 11 | 3.3310 | 3.2626 | -2.05 | 1.0424 |
| 12 | 3.3651 | 3.2934 | -2.13 | 1.0440 |
| 13 | 3.4009 | 3.3247 | -2.24 | 1.0463 |
| 14 | 3.4363 | 3.3562 | -2.33 | 1.0483 |
| 15 | 3.4738 | 3.3889 | -2.44 | 1.0508 |

The ratio grows with the code within each mode because the wiring on the open bits' switch nodes stays in at the high codes, where the bank's own capacitance is smallest.

## The trim table

The model bench on commit 9c22bf3 with the trim table of the schematic bank held tt (2.52 to 3.45 MHz, 56.0 degrees) and ss (1.86 to 2.48 MHz, 57.8 degrees), but at ff the search now picks band 9 for 102.5 MHz, whose code 14 gives 3.76 MHz and 54.7 degrees. The trim table was made again with `make trim-table` on the extracted bank.
