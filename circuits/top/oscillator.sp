* oscillator level
.subckt oscillator vdda vss vtune en mode bank0 bank1 bank2 ib_osc ib_reg ib_tapa ib_tapb out_p out_n

xcoila a_p a_n ta_p ta_n ct_a coil_a
xcoilb b_p b_n tb_p tb_n ct_b coil_b
xcore vdda vss a_p a_n b_p b_n ta_p ta_n tb_p tb_n ct_a ct_b vtune en ib_osc vba vbb bpc osc_core
xreg vdda vss ct_a ct_b en ib_reg vba vbb bpc osc_reg
xbank a_p a_n b_p b_n mode bank0 bank1 bank2 vdda vss osc_bank
xtapa vdda vss a_p a_n out_p out_n ib_tapa osc_tap
xtapb vdda vss b_p b_n dum_p dum_n ib_tapb osc_tap

* wire loads, 0.1 fF/um
* The drawn bank sits between the coils, core A's ends on its left edge and core B's on its right,
* each pair 45 um apart centre to centre about the bank's centre line. Only the leads from each
* coil's ends to those edges, about 150 um, are estimated here. The bank's own wiring comes from
* its extraction.
cwap a_p vss 15f $ wire 150 um, coil A's end to the bank's edge
cwan a_n vss 15f $ wire 150 um
cwbp b_p vss 15f $ wire 150 um
cwbn b_n vss 15f $ wire 150 um
cwbias bpc vss 10f $ wire 100 um, regulator's copy bias line to the core
cwtap ta_p vss 5f $ wire 50 um, tap to pair
cwtan ta_n vss 5f $ wire 50 um
cwtbp tb_p vss 5f $ wire 50 um
cwtbn tb_n vss 5f $ wire 50 um
cwop out_p vss 10f $ wire 100 um, tap buffer to divider
cwon out_n vss 10f $ wire 100 um

* dummy tap load, estimate of div_cml and cml2cmos inputs plus 100 um of wire
cdp dum_p vss 40f $ estimate, next-stage load
cdn dum_n vss 40f $ estimate, next-stage load
.ends oscillator
