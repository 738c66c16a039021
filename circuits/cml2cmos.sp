* cml2cmos
.subckt cml2cmos vdda vss in_p in_n out_p out_n ibias

* bias mirror, 20 uA in, 0.44 mA out
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA/um, gm/ID 9.5 at L 0.5
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 20 x diode, same density

* input pair
xin_p amp_n in_p tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 37 uA/um, gm/ID 8.8, steers fully on 0.3 V
xin_n amp_p in_n tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 37 uA/um, gm/ID 8.8, steers fully on 0.3 V
xload_p vdda amp_p vss sky130_fd_pr__res_high_po w=2 l=6.2 $ 1.2 kohm, 0.53 V swing, 20 ps at 16 fF
xload_n vdda amp_n vss sky130_fd_pr__res_high_po w=2 l=6.2 $ 1.2 kohm, 0.53 V swing, 20 ps at 16 fF

* self-biased first inverters
* The pair's output is AC-coupled and each first inverter is held at its own
* trip point by its feedback resistor, so offsets upstream do not move the duty cycle.
xcc_p amp_n a_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, 10 x the inverter's gate
xcc_n amp_p a_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, 10 x the inverter's gate
xfb_p b_p a_p vss sky130_fd_pr__res_high_po_0p35 l=30 $ 28 kohm, corner below 100 MHz
xfb_n b_n a_n vss sky130_fd_pr__res_high_po_0p35 l=30 $ 28 kohm, corner below 100 MHz
xi1n_p b_p a_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 45 uA standing at its 0.87 V trip point
xi1p_p b_p a_p vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=3.9 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 2.6 x nfet, trip near mid-supply
xi1n_n b_n a_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 45 uA standing at its 0.87 V trip point
xi1p_n b_n a_n vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=3.9 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 2.6 x nfet, trip near mid-supply

* second stage
xi2n_p c_p b_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 2 from the first stage
xi2p_p c_p b_p vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=7.8 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76 $ 2.6 x nfet, sets 50 % at tt
xi2n_n c_n b_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 2 from the first stage
xi2p_n c_n b_n vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=7.8 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76 $ 2.6 x nfet, sets 50 % at tt

* weak cross-coupled pair
xkn_p c_p c_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of stage 2, aligns without slowing
xkp_p c_p c_n vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ a sixth of stage 2, aligns without slowing
xkn_n c_n c_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of stage 2, aligns without slowing
xkp_n c_n c_p vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ a sixth of stage 2, aligns without slowing

* output drivers
xi3n_p out_p c_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 ps into 80 fF, as W 4 into 40 fF
xi3p_p out_p c_p vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 2.5 x nfet
xi3n_n out_n c_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 ps into 80 fF, as W 4 into 40 fF
xi3p_n out_n c_n vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 2.5 x nfet
.ends cml2cmos
