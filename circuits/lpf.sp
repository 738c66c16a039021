* loop filter
.subckt lpf in vtune vss

* set the zero
xr1 in zero vss sky130_fd_pr__res_high_po w=1.41 l=25.72  $ R1 6.20 kohm at tt, bandwidth with Icp, same unit as the pump's reference

* integrate
* C1 is 56.1 pF at tt, 28 squares of 31.5 um (2.0 pF each), zero near 0.46 MHz
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF
xc1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2.0 pF

* filter the ripple
* C2 is small because the pump's output node adds about 0.57 pF here, and the margin allows about
* 2.7 pF of shunt capacitance in all, most of which is better spent at vtune.
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93  $ C2 0.10 pF, a defined floor under the pump's own

* hold vtune against the varactors
* The varactors draw a current at twice the carrier, and the ripple it leaves on vtune raises the
* frequency, so the shunt capacitance sits at vtune. R3 is small, so C3 acts with C2 in the loop.
xr3 in vtune vss sky130_fd_pr__res_high_po w=5.73 l=2.25  $ R3 200 ohm, pole near 360 MHz with C3 and the varactors
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3  $ C3 1.10 pF, with the varactors' wells (0.2 pF) as much shunt capacitance as 1.3 pF alone
.ends lpf
