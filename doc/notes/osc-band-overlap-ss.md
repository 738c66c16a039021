# Band overlap at ss

With the bank scaled up for a ladder of 2.83 to 3.57 GHz at tt, the first full run at ss gave an overlap of only 0.58 codes. At ss every band is about 25% narrower than at tt (58 to 100 MHz against 77 to 132 MHz), so the bank steps left about 0.8 codes of overlap, and the step across the mode boundary (band 7 to 8) was 12% larger than its neighbours and left 0.58.

The switched capacitance (bank and coupling capacitor) was cut to 0.75 of that, which returns the bank to its earlier size, and the fixed MIMs were raised to 0.61 pF and 0.71 pF to keep the ladder centred near 3.2 GHz. The coupling capacitor was cut by a further 2% (to 210 fF) so the mode boundary step matches the bank steps. The tt and ss ladders then reach 3.12 and 3.28 GHz with less margin (the ss run of the earlier ladder spanned 2.72 to 3.44 GHz, the ff run 2.96 to 3.73 GHz).
