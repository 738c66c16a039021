# Trim target and the bandwidth at ss

The trim table picks, for each band at tt, the code whose Icp times Kvco lies nearest a target gain. The target was 740 uA times 120 MHz/V, which gives 2.65 MHz from fc = Icp R1 Kvco / (2 pi N) with R1 = 6.2 kohm. The generator placed every band within 3% of the target, but the model bench at tt measured crossovers of 2.20 to 2.49 MHz, about 15% low. The filter that the bench fits carries about 1.57 pF at C2 with the servo's sense branch, against the nominal 1.0 pF, and the varactors add 0.8 pF at vtune, which the simple formula leaves out.

With the preset level on v_centre, the bands at ss lock near their centres with Kvco of 161 to 175 MHz/V, against 209 to 240 MHz/V at tt. The bandwidth at ss is therefore about 0.77 of that at tt, and with the table centred on 2.2 to 2.5 MHz at tt the least bandwidth at ss was 1.69 MHz, short of the 1.8 MHz row.

The target is now 850 uA times 120 MHz/V, 15% higher, so that tt sits near the nominal 2.65 MHz. `benches/trim_table.py --run` on the model bench's tt run (the second step of `make trim-table`) wrote the table again (codes 3 3 4 4 4 4 4 4 4 4 4 5 5 5 5 5 for bands 0 to 15, against 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 with the old target and the new preset level). The model bench (`signoff sim signoff/fogel.toml model --corner CORNER`) then gives:

| Corner | Bands for 97.5, 100, 102.5 MHz | Codes | Least bandwidth | Greatest bandwidth | Least margin |
|---|---|---|---|---|---|
| tt | 6, 9, 11 | 4, 4, 5 | 2.41 MHz | 2.85 MHz | 58.1 deg |
| ss | 10, 12, 15 | 4, 5, 5 | 1.86 MHz | 1.95 MHz | 60.1 deg |
| ff | 1, 4, 7 | 3, 4, 4 | 3.09 MHz | **3.56 MHz** | 56.2 deg |

The least bandwidth at ss now meets its row, but band 7 at ff (Kvco 294 MHz/V at 0.841 V, code 4) crosses over at 3.56 MHz, above the 3.5 MHz row. No single target serves both with one table chosen at tt. Band 15, which ss picks for 102.5 MHz, keeps code 5 only for targets above about 828 uA times 120 MHz/V, and band 7, which ff picks for the same reference, drops to code 3 only below about 823. The bands that ss picks run at 0.73 to 0.77 of their slope at tt and the ones that ff picks at 1.11 to 1.29, so the bandwidth spreads by about 1.9 across the corners. That fills the whole 1.8 to 3.5 MHz window and leaves nothing for the code's 5 to 6% steps. A table rule that weighs each band by the corners that pick it, or a finer trim step, would be needed. Neither has been tried.

## A table chosen over the corners

The bands that each corner picks over the reference range hardly overlap: ss picks bands 10 to 15, tt bands 6 to
11 and ff bands 1 to 7 (`benches/trim_table.py` on the model bench runs of the third class-D core). The table can
therefore give a band used only at ff a lower code and one used only at ss a higher code, which no single target
at tt can do. The generator now measures, at tt, ss and ff, the preset level, every band there, the tuning curves
of the bands that the logic's count rule picks for 21 references from 97.5 to 102.5 MHz, the pump at every code
and the filter with its vtune load. For each band it takes the code whose worst crossover over every corner and
reference that uses the band lies deepest inside the bandwidth rows, in log terms. Bands that no case uses take
the code of the nearest band that one does. `make trim-table` wrote `0 0 0 0 0 0 1 1 4 4 8 7 12 12 11 10` for bands
0 to 15, and the generator predicted 2.01 to 3.07 MHz over all 63 cases, against 1.8 and 3.5 MHz. Bands 6, 7, 10
and 11, which two corners share, carry the widest spread.
