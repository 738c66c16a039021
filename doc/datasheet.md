# FOGEL datasheet

FOGEL is a 3.2 GHz integer-N clock multiplier in SKY130 at 1.8 V. This datasheet is being written block by block, and so far it covers the oscillator bank, the one drawn block. The README gives the figures of the whole clock multiplier from its last sign-off run.

## Oscillator bank (`osc_bank`, drawn)

The bank holds the mode switches S1 and S2 with their R_B, the coupling capacitors Cc, the fixed capacitors of each core, the 3-bit MIM bank of each core with its switches in deep n-well and their bias resistors, and the drivers, dividers and decoupling of the gate lines. It is drawn by `layout/osc_bank.py` and signed off alone by `signoff/bank.toml`.

### Ports

| Port | Direction | Meaning |
|---|---|---|
| `a_p`, `a_n` | inout | core A's outer ends, met4 at the left edge |
| `b_p`, `b_n` | inout | core B's outer ends, met4 at the right edge |
| `mode` | input | 1 closes S1 (even mode), 0 closes S2 (odd mode) |
| `bank0` to `bank2` | input | bank code, each bit 1 opens its bit's switches |
| `vdda`, `vss` | supply | 1.8 V analog supply and ground |

### Figures

| Figure | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Q of the switched capacitance at 3.2 GHz (bank_quality) | at least 40 | 45.3 | **22.0** | 310 | extracted layout | `signoff run signoff/bank.toml` in the sign-off run (`.ci/run`) of 64fc159 |
| Capacitance switched in, core A (fF) | figure only | 161.1 | 184.1 | 138.9 | extracted layout | the same run |
| Area (um2) | figure only | 36607 | | | drawn layout | the same run |

The figure in bold misses its limit and stands on the pending list, with its attempts in the design note on the bank quality with wider switches, longer bias resistors and low-threshold switches.

### Extracted against schematic

The same circuits at tt, with the bank extracted and with its schematic, in the oscillator bench (`signoff sim signoff/fogel.toml osc --corner tt`, with and without `--schematic`, on the circuits of commit 9c22bf3). The extracted figures equal those of the sign-off run of 64fc159. The extraction's wiring adds 3.6 to 5.2% to the tank capacitance and lowers every band by 1.8 to 2.5%. The fixed capacitors and Cc are sized for the extracted bank (design note on the oscillator with the extracted bank).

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

![Bank layout](plots/osc_bank_layout.png)

## Not written yet

The ports and registers of the whole IP, every row of the specification with its source and run, the area and power by block, the loop bandwidth as crossover and as closed-loop -3 dB with its peaking, the plots of the whole loop and the inter-core phase against the on-resistance of S1 and S2 are not in this datasheet yet.
