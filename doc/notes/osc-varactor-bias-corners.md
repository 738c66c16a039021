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
