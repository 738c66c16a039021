# Bank quality: wider switches, longer bias resistors and low-threshold switches

The bank's row bank_quality asks for a Q of at least 40 at 3.2 GHz for the capacitance between codes 7 and 0. On the drawn and extracted bank, `signoff run signoff/bank.toml` reads 45.3 at tt, 22.0 at ss and 310 at ff (the layout of commit 787a43e, before the fixed capacitors were trimmed; the trim moves neither switch nor bias resistor). The design note on the quality of the bank's switched capacitance on the schematic splits the figure: the closed switches' channel loss sets it at ss, where the switches' resistance is twice that at tt, and the open bits' 19 kohm bias resistors take loss away from the difference at tt and ff.

## Attempt 1: switches twice as wide, bias resistors ten times longer

Branch work-bank2, commit ba9f16a. Every bank switch got twice its fingers at the same finger width (core A 48, 96 and 192 um, core B 56, 112 and 224 um), and the 18 drain, source and bulk resistors of the bank switches became res_xhigh_po of 0.35 by 33 um (190 kohm), drawn as two 16.5 um segments joined at one end. The fixed capacitors were cut to hold the top band.

| Run | tt | ss | ff |
|---|---|---|---|
| Schematic, `signoff sim signoff/bank.toml bank --schematic` | 125.6 | 56.3 | 718 |
| Extracted, `signoff run signoff/bank.toml` | 53.9 | **31.2** | 115.5 |
| Switched capacitance of core A, extracted (fF) | 126.8 | 145.8 | 108.4 |

With the layout the figure at ss fell from 56 to 31, and the switched capacitance from 142 to 127 fF at tt. The extracted bank carries about 35 fF of wiring on each switch node of bit 2, which stays in at code 7 through the open switch. The step in capacitance is then about 0.6 of the bits' series MIM capacitance, and the figure is close to the closed switches' own Q times that fraction (51 at ss for bit 2 with 8 ohm, so about 31).

The capacitance of each core's port at 3.2 GHz was read at codes 0 and 7 in both modes with the bank bench's drive, on this bank and on the schematic bank of commit cad8d18. With the fixed capacitors set so that the bands on either side of the mode boundary (7 and 8) stay where they were, the top band would have 45 fF more than before on core A, so the highest frequency at ss would drop by about 1.9% to about 3.29 GHz against the limit of 3.28 GHz. The attempt was not taken.

## Attempt 2: low-threshold switches

Branch work-bank3, commit ed76acb. The six bank switches became nfet_01v8_lvt at the same sizes, drawn with lvtn over their gates, as S1 and S2 already are. `signoff run signoff/bank.toml` read 49.7 at tt, **21.9** at ss and 170 at ff, and the schematic 80.7, 28.3 and -1115. At 125 C the channel's mobility, not its threshold, sets the closed switch's resistance, so the lower threshold gained nothing at ss. The attempt was not taken.

## What limits the figure

Doubling the width halves the closed switch's resistance and doubles its off capacitance, so the product of the two, about 1.5 ps for nfet_01v8 at ss with the drawn junctions, is left. Doubling gained a factor of 1.4 at ss, and three times the width on the schematic gave a smaller step of capacitance again (121 fF at tt) with the difference's conductance turning negative at tt and ff. Q 40 at ss needs a switch with a lower product of on-resistance and off capacitance, or more gate drive than 1.71 V less the 0.15 V of vsd. A smaller vsd gives about 10% more overdrive at ss, which is not enough alone. A gate line lifted above vdda at the slow corners, within the 1.95 V of gate-to-channel stress, is the next attempt.
