# Varactor wells

The kit's `sky130_fd_pr__cap_var_lvt` has no n-well diode, so the wells of the 450 varactor units on vtune add
no capacitance and no leakage in simulation. The kit models the junction as
`sky130_fd_pr__model__parasitic__diode_ps2nw`, a plain diode model whose instance takes an area in square
microns and a perimeter in microns:

    dwap 0 vtune sky130_fd_pr__model__parasitic__diode_ps2nw area=186.1 pj=54.6

That model is loaded only by the kit's ngspice library (its parasitics folder, with the corner's junction
factors in each corner's `nonfet.spice`). The combined library that the sign-off header loads has no such
model, and a deck on it stops with "can't find model". The diode is therefore not in `osc_core`, because every
bench would fail, and the wells stay open on the pending list until the header provides the model.

## Estimated wells

One well is drawn for each varactor group. Along the gate's length a finger takes its gate (0.25 um) and a
shared n-tap strip with one contact (0.25 um to the gate, 0.17 um contact, 0.25 um to the next gate), so the
pitch is 0.92 um. Across it a row takes 0.13 um of poly overhang, the 1 um gate, and a poly head of 0.44 um for
its contact (0.19 um from diffusion, 0.17 um contact, 0.08 um overlap), with 0.21 um between rows. The n-well
encloses the n-tap by 0.18 um and the varactor poly by 0.15 um. These values are the kit's rules in its Magic
technology file (var.1, var.2, var.4, licon.1, licon.8, licon.10, licon.14, poly.2, poly.8, diff/tap.10 and
varac.5).

| Group | Fingers | Array | Well | Area | Perimeter |
|---|---|---|---|---|---|
| xvap, xvan | 104 | 8 rows of 13 | 12.99 by 14.33 um | 186.1 um2 | 54.6 um |
| xvbp, xvbn | 121 | 11 rows of 11 | 11.15 by 19.67 um | 219.3 um2 | 61.6 um |

## Check

`benches/dev/well_diode_ngspice.sp` and `benches/dev/well_diode_combined.sp` place the four wells on a vtune of
0.69 V. Run from the project root with `SPICE_USERINIT_DIR` pointing at a folder that holds the development
`.spiceinit`, the first gives 160 fF and 2.8 pA at tt (27 C), and the second stops on the missing model.
The 160 fF is about a sixth of the varactors' load at vtune. In the loop model with the fitted filter (the
design note on the shunt capacitance at vtune) it costs 0.5 to 0.8 degrees of margin, which C3 at about
1.15 pF gives back once the wells are simulated.
