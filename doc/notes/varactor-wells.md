# Varactor wells

The kit's `sky130_fd_pr__cap_var_lvt` has no n-well diode, so the wells of the 450 varactor units on vtune add
no capacitance and no leakage in simulation. The kit models the junction as
`sky130_fd_pr__model__parasitic__diode_ps2nw`, a plain diode model whose instance takes an area in square
microns and a perimeter in microns:

    dwap 0 vtune sky130_fd_pr__model__parasitic__diode_ps2nw area=186.1 pj=54.6

That model is loaded only by the kit's ngspice library (its parasitics folder, with the corner's junction
factors in each corner's `nonfet.spice`). The combined library that the sign-off header loads has no such
model, and a deck on it stops with "can't find model".

The wells are therefore simulated with the nearest junction that the combined library holds, its substrate to
deep n-well diode `sky130_fd_pr__model__parasitic__diode_ps2dn`, which takes the same area and perimeter and
moves with the process corner. Its area capacitance is 0.85 times the n-well's and its sidewall capacitance
1.4 times, so the four wells read about 1.3 times the n-well model's capacitance, and its saturation current is
about 15 times higher. Both errors lie on the side of a heavier and leakier vtune. The diodes sit in
`osc_core`, one a varactor group, and C3 was cut from 1.30 to 1.10 pF to keep the shunt capacitance at vtune
that the filter was designed with.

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

The stand-in gives, on the same four wells at 0.69 V (the deck above with the ps2dn subcircuit and `perim=`,
run with the development headers of each corner):

| Corner | Capacitance | Leakage |
|---|---|---|
| tt | 203 fF | 2.9 pA |
| ss (125 C) | 245 fF | 12.1 nA |
| ff | 158 fF | 2.8 pA |

The 12 nA at ss, hot, is about 0.3 ps of static offset with Icp near 450 uA.
