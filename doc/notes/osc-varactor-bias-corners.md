# Varactor bias over process and temperature

## Failure

The varactors' gate bias vba was the regulator's 20 uA mirror current in a 40 kohm res_high_po above the centre
tap. The mirror carries the beta multiplier's current, which runs from 12.7 uA at ss, -40 C to 35.5 uA at ff,
125 C, 1.71 V, and the resistor has its own temperature coefficient, so vba read 0.865 V at ff (-40 C), 1.038 V
at tt and 1.175 V at ss (125 C) and 0.77 to 1.43 V at the crossings. The preset, 0.3 vdda plus a copy of the bias
current in 2 kohm, sat on v_centre at tt, ss and ff only because the resistor corner and the temperature of
those three corners pull against each other. A review ran the model bench elsewhere: at ss, -40 C, 1.71 V the
102.5 MHz target locked on the flat top of band 13 (Kvco 1.8 MHz/V, crossover 0.10 MHz, 14 degrees of margin),
and at the kit's sf corner two of the three references gave 1.23 and 1.24 MHz.

## Cause

The C-V curve of `sky130_fd_pr__cap_var_lvt` depends only on its gate-to-well voltage less two fitted levels, which
the kit moves by +0.112 V at ss and sf and -0.112 V at ff and fs, with no temperature term. The operating point at
the preset is vba less the preset, so any drift of vba that the preset does not share slides the whole curve
along vtune. A bias current in one resistor drifts with temperature, with the resistor corner and with the beta
multiplier.

## Fix

vba and vbb now come from a res_high_po divider between vdda and the centre tap (200 kohm above, 257 kohm below,
so vba sits 0.562 of the way up from the tap), which holds over temperature and the resistor corners. The 8 pF
across the lower resistor gives a 0.18 MHz corner against supply ripple, and the regulator's start-up copies are
the same divider in 16 parallel units, switched from vdda only inside the enable window. The regulator no longer
sources the varactor bias current.

The preset is 4/9 of vdda plus a copy of the bias current (1.67 times 20 uA) through the divider's 2.2 kohm,
which stands for the tap's share of vba because the regulator sets the tap with the same current in
res_high_po. The level was set to v_centre at tt. Nothing in the kit moves a DC level with the varactor's own
process shift (the NMOS and PMOS gate voltages move by 0.02 to 0.045 V, with other signs at sf and fs), so that
shift stays.

## Results

Band 8 from rest at ten vtune points (`benches/dev/osc_groups.py`, one band, commit 4d318d0's cells before the
trim table changed), against the preset measured by `pll.measure_preset` on the same netlists:

| Corner | v_centre | Preset | Preset - v_centre | Peak Kvco |
|---|---|---|---|---|
| tt | 0.876 V | 0.879 V | +0.003 V | 197 MHz/V |
| sf | 0.769 V | 0.879 V | +0.110 V | 176 MHz/V |
| ss, -40 C, 1.71 V | 0.694 V | 0.825 V | +0.131 V | 181 MHz/V |
| ff, 125 C, 1.71 V | 0.928 V | 0.849 V | -0.079 V | 253 MHz/V |

The old bias put these points 0.25 to 0.3 V apart at the crossings. What is left is the varactor's own process
shift of 0.112 V, with a few tens of millivolts from the tap and the supply.

`make trim-table` now characterises tt, ss, ff, sf, fs and the four crossings at 21 references from 97.5 to
102.5 MHz and keeps every case in `build/trim_table/cases.json`. The run on commit 30cc47a gave these spreads with
the codes that the commit after it chooses from the same cases (the sign-off corners held 3% inside the window
where a code allows it, and otherwise the worst case over all nine corners centred):

| Corner | Bandwidth | Least margin | Kvco at lock |
|---|---|---|---|
| tt | 2.38 to 3.50 MHz | 55.9 deg | 188 to 215 MHz/V |
| ss | 1.89 to 2.77 MHz | 57.6 deg | 115 to 178 MHz/V |
| ff | 2.06 to 3.36 MHz | 55.6 deg | 138 to 255 MHz/V |
| sf | 1.69 to 3.04 MHz | 58.9 deg | 128 to 190 MHz/V |
| fs | 2.32 to 3.77 MHz | 52.9 deg | 134 to 229 MHz/V |
| ss, -40 C, 1.71 V | 1.45 to 3.04 MHz | 57.2 deg | 93 to 210 MHz/V |
| ff, 125 C, 1.71 V | 2.25 to 3.21 MHz | 55.7 deg | 171 to 259 MHz/V |
| tt, high R and C | 2.53 to 3.36 MHz | 55.9 deg | 181 to 208 MHz/V |
| tt, low R and C | 2.35 to 2.90 MHz | 57.2 deg | 196 to 227 MHz/V |

At 97.5, 100 and 102.5 MHz, the references of the model bench, tt gives 2.51, 3.35 and 3.42 MHz, ss 2.47, 2.50
and 2.14 MHz and ff 2.49, 2.91 and 3.17 MHz. Against the review's figures (0.10 MHz at ss cold, 1.23 MHz at sf)
the worst points moved to 1.45 and 1.69 MHz, but Kvco at lock still spans 2.8 to 1 over the nine corners, not the
1.5 to 1 aimed at. The misses are bands 8 to 13, which sf and ss cold use with the preset above the varactor's
midpoint and fs uses with the preset below it. These figures come from the trim table's characterisation, not
from the model bench, which has not run at sf, fs or the crossings with this design.

The filter fit, newly bounded to a factor of 3 about its start, ran the sense branch's capacitance to its bound
at every corner of the first run, because its start (200 kohm) was five times the 36 kohm that the AC runs give.
It now starts at 36 kohm and 2.2 pF and returns the unbounded fit's values at all nine corners.

## Attempts on Kvco at lock

The first three attempts are in the design note on Kvco over the span where the lock can land (the nearest band,
taken; a trim over the span with one S-curve and with staggered varactor groups, not taken). This divider bias
is the fourth, and it is taken. The varactor's process shift has no DC counterpart in the kit, so the next step is
either a level found in calibration (the logic counting at two preset levels, which costs about 40 us at the
needed resolution, against the cold lock's 20 us) or a replica varactor in a servo that finds its C-V midpoint.
