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
xc2 in vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ C2 1.00 pF, pole near 20 MHz

* add the third pole
* R3 and C3 are small because the varactors load vtune with about 0.8 pF more,
* and the loop model sized them for 55 degrees with that load.
xr3 in vtune vss sky130_fd_pr__res_high_po w=2.85 l=7.51  $ R3 1.00 kohm at tt
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ C3 0.20 pF
.ends lpf
