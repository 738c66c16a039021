# Preset level against v_centre

## Failure

During the band search the pump's preset switch holds vtune at a level that should equal v_centre, the vtune of each band's centre. The preset was a divider of vdda (0.47 vdda), while v_centre is set by the varactor bias. The sign-off run of commit 523b10b put the preset 45 mV below v_centre at tt, 142 mV below at ss and 28 mV above at ff. At ss the search therefore picked band 11 for 97.5 MHz, which locked at 0.71 V, low on the varactor's S-shaped curve, where Kvco is 75 MHz/V against about 170 MHz/V at the centre. The least bandwidth at ss was 0.86 MHz against 1.8 MHz.

## Cause

The varactor bias vba is the bias block's current (through the regulator's mirror) in 10 kohm and 49 kohm of res_high_po (w = 0.35 um), the first setting the centre tap and the second sitting between the tap and vba. v_centre lies below vba by the varactor's own offset. In the kit's model the varactor's capacitance depends only on its terminal voltage less two fitted levels (`cnwvc_vt1` and `cnwvc_vt2`), which the ss and ff corners move by +0.112 V and -0.112 V and which carry no temperature term. The levels below come from `benches/dev/preset_tracking.py CORNER` (band 8, bench deck, operating point at vtune 0.85 V, tuning curve from the bench's ramp). The old preset is the model bench's figure in that sign-off run:

| Corner | Bias current | Centre tap | vba | v_centre | vba - v_centre | Old preset |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 20.16 uA | 0.206 V | 1.153 V | 0.893 V | 0.260 V | 0.848 V |
| ss, 125 C, 1.71 V | 21.16 uA | 0.249 V | 1.340 V | 0.949 V | 0.391 V | 0.806 V |
| ff, -40 C, 1.89 V | 20.16 uA | 0.179 V | 0.998 V | 0.860 V | 0.138 V | 0.888 V |

The varactor offset grows by about 0.13 V at ss and shrinks by about 0.12 V at ff, which is the model's shift plus a little from the tank's swing. vba moves the same way, by +0.19 V and -0.16 V, because a 49 um res_high_po resistor is 17% higher at ss (high resistor corner at 125 C) and 14% lower at ff. The two nearly cancel, so v_centre moves by only +56 mV and -33 mV. A divider of vdda moves by -5% at ss and +5% at ff, against v_centre.

The bias current itself holds within 5% at these three corners only because their process and temperature pull against each other. It is a beta multiplier's current, which nearly triples from ss at -40 C to ff at 125 C.

## Fix

The preset level is now 0.3 vdda plus a copy of the pump's bias current through the divider's own resistance. Ten res_high_po units of the varactor bias resistors' width (w = 0.35 um, 20 kohm each) are placed with three in parallel above the output and seven below, which gives 0.3 vdda from 2 kohm. A PMOS mirror (L 1 um and 5 uA/um, as the regulator's varactor-bias mirror) drives 9.4 times the bias current, 188 uA, into the output node. The bias share and the vdda share were set so that the level sits on v_centre at tt, ss and ff. The mirror and the divider are switched off outside preset, and draw about 0.35 mA in preset. The preset and model benches now feed the pump's bias from the bias block in their preset runs, as the pll level does, because the level carries that current.

The source resistance into the filter is 2 kohm plus the 200 ohm switch, against 1.5 kohm before. From the filter's 0.4 V, vtune comes within 10 mV of the final level 1.26 us after preset rises at tt (1.04 us with the old divider from its own, closer level), 1.73 us at ss and 0.90 us at ff. These come from a transient of the pump, bias block and filter with preset stepped at 100 ns. R1 and C1 (about 0.35 us) dominate this time, so a faster driver would not shorten it much.

## Results

The same script with the new pump gives:

| Corner | Preset | v_centre | Preset - v_centre |
|---|---|---|---|
| tt | 0.8926 V | 0.8927 V | -0.1 mV |
| ss | 0.9475 V | 0.9485 V | -0.9 mV |
| ff | 0.8650 V | 0.8603 V | +4.7 mV |

Against the v_centre of every band in the sign-off run of commit 523b10b (0.893 V at tt, 0.946 to 0.951 V at ss, 0.859 to 0.862 V at ff) the level lies within 6 mV.

With the level on v_centre the search at ss picks bands 10, 12 and 15 for 97.5, 100 and 102.5 MHz, which lock at 0.964, 1.026 and 0.834 V with Kvco of 175, 171 and 161 MHz/V (`signoff sim signoff/fogel.toml model --corner ss`). With the trim table of that time, and the binary search that the bench used before it took the logic's count rule (bands 10, 12 and 14), the least bandwidth at ss rose from 0.86 MHz to 1.69 MHz, still short of 1.8 MHz. The note on the trim target covers the rest. The tt run picked the same bands as before (6, 9 and 11) and gave the same bandwidths (2.20 to 2.49 MHz). The trim table was nevertheless written again at tt, because its generator reads each band's slope at the preset level, which moved by 45 mV.

## Crossing corners

At ss at -40 C and at ff at 125 C, both at 1.71 V (headers from `make dev-headers`), the bias current is 12.68 uA and 35.53 uA, so vba is 0.771 V and 1.435 V. Band 8's tuning curve is then flat above 0.7 V in the first case and still rising at 1.3 V in the second, so the varactor's centre lies outside the vtune window and band 8 covers only 37 MHz and 65 MHz inside it. Taking v_centre as the middle of what the window holds (0.495 V and 1.132 V), the new level is 247 mV above it at ss at -40 C and 58 mV below it at ff at 125 C, against 309 mV above and 324 mV below for the old divider (0.804 V and 0.808 V at an operating point of the old pump with the bias block). A preset level cannot fix these corners. The varactor bias would first have to stop following the beta multiplier's current over temperature while still following the varactor's process shift. That has not been done.
