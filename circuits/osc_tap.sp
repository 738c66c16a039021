* osc_tap CML buffer
.subckt osc_tap vdda vss in_p in_n out_p out_n ibias

* input common mode
xrct vdda vcm vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 20 kohm
xrcb vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, vcm 1.2 V keeps the tail in saturation
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* input coupling
xcip in_p gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 4x the pair's gate capacitance
xcin in_n gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrip vcm gp vss sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, 16 MHz corner
xrin vcm gn vss sky130_fd_pr__res_high_po w=0.35 l=43

* bias mirror
xmnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode at 20 uA, L 0.5 for output resistance
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 $ 28x, 0.56 mA

* pair and loads
xm1 out_n gp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ switches fully with 0.3 V at the gate
xm2 out_p gn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrlp vdda out_p vss sky130_fd_pr__res_high_po w=2 l=3.35 $ 700 ohm, 0.4 V swing, 45 ps with 60 fF
xrln vdda out_n vss sky130_fd_pr__res_high_po w=2 l=3.35
.ends osc_tap
