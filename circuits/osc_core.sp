* osc_core switching pairs and varactors
.subckt osc_core vdda vss a_p a_n b_p b_n ta_p ta_n tb_p tb_n ct_a ct_b vtune en ibias vba vbb vbp

* enable inverter
xmeip en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmein en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load

* gate bias, a threshold replica plus a resistor drop
xmen ibias en vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, a few mV at 20 uA
xmoff vg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pair gates off when disabled
xrvg vg dg vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ 6.5 kohm, 0.13 V above the replica
xmnd dg dg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ pair's channel length at 2 uA/um, near threshold
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
* Filter the gate bias, because the bias current carries the supply ripple.
xrvf vg vgf vss sky130_fd_pr__res_high_po w=0.35 l=95 $ 100 kohm, no DC current
xcvf vgf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 0.8 MHz corner

* fast settle after enable
* The filter alone takes about 10 us to charge the coupling capacitors. For about 0.5 us after en
* rises, a copy of the bias branch at 20 times its current drives the filtered node and, past the
* gate resistors, the pairs' gates. The copy is 20 units of the branch fed by 20 units of the
* regulator's 20 uA mirror, so it sits at the branch's level at every corner. Outside the window
* the copy has no current and is cut off from vgf, so it adds no noise in operation.
xrdl en dly vss sky130_fd_pr__res_high_po w=0.35 l=190 $ 200 kohm
xcdl dly vss sky130_fd_pr__cap_mim_m3_1 w=42.7 l=42.7 $ 3.6 pF, 0.72 us time constant, 10% under the regulator's
xmlbp late_b dly vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1, a few uA through the slow edge
xmlbn late_b dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmlbp
xmlp late late_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmln late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load
* The switch into vgf opens on win, a sharp inverter after late. This window is set 10% shorter
* than the regulator's, because the regulator stops the copy's current when its own window ends,
* and a copy still connected without its current would pull vgf down through its resistors.
xmwn win late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load
xmwp win late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmfc vfast vbp vdda vdda sky130_fd_pr__pfet_01v8 w=84 l=1 nf=21 ad=12.18 as=12.76 pd=96.16 ps=100.7 $ 21 units of the regulator's 20 uA mirror, one more than the branch because the copy read 9 to 13 mV low with 20
xrfd1 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd2 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd3 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd4 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd5 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd6 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd7 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd8 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd9 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd10 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd11 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd12 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd13 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd14 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd15 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd16 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd17 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd18 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd19 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xrfd20 vfast dfast vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ copy unit of xrvg
xmfd dfast dfast vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ 20 x xmnd
xmfs1 vfast en fx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ switch into vgf, on while enabled, 0.1 kohm
xmfs2 fx win vgf vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ switch into vgf, on until late, 0.1 kohm

* short window
* The gate resistors charge the coupling capacitors with an 85 ns time constant, and the varactors'
* resistors theirs with 57 ns, so both are bypassed for the first 0.15 us or so. A switch on a node
* that swings rectifies and pulls its mean off the bias, so these open before the swing grows.
xrel en edly vss sky130_fd_pr__res_high_po w=0.35 l=190 $ 200 kohm
xcel edly vss sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 $ 1.3 pF, 0.26 us time constant
xmebp early_b edly vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmlbp
xmebn early_b edly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmlbp
xmep early early_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmen2 early early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load
xmgap vgf early_b gap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.5 kohm on, 2 fF on the gate
xmgan vgf early_b gan vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmgap
xmgbp vgf early_b gbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmgap
xmgbn vgf early_b gbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmgap

* switching pair A
* The gates are AC-coupled to the opposite outer ends, because at Vgs = Vct a pair has no gain to start,
* and the ends swing 1/0.75 times the taps, which lets the pair switch rather than transconduct.
xm1a ta_p gap sa vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ 0.1 V across at 4 mA needs 25 ohm, L 0.3 gave too little drive at Vct 0.2 V
xm2a ta_n gan sa vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ same as xm1a
xrga sa vss vss sky130_fd_pr__res_high_po w=400 l=0.5 $ R_G, a few mV at the pair's current, so the gates keep their drive
xcga1 a_n gap sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, 0.9 of the end's swing reaches the gate
xcga2 a_p gan sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ same as xcga1
xrgap vgf gap vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, 2 MHz corner with the coupling
xrgan vgf gan vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same as xrgap

* switching pair B, 1.16x core A
xm1b tb_p gbp sb vss sky130_fd_pr__nfet_01v8 w=348 l=0.15 nf=70 ad=50.46 as=51.91 pd=368.2 ps=378.7 $ equal current density to core A
xm2b tb_n gbn sb vss sky130_fd_pr__nfet_01v8 w=348 l=0.15 nf=70 ad=50.46 as=51.91 pd=368.2 ps=378.7 $ same as xm1b
xrgb sb vss vss sky130_fd_pr__res_high_po w=460 l=0.5 $ R_G, 1.16x core A
xcgb1 b_n gbp sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5 $ 4.6 pF
xcgb2 b_p gbn sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5 $ same as xcgb1
xrgbp vgf gbp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same as xrgap
xrgbn vgf gbn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same as xrgap

* common-mode capacitors at the taps
* With the 40 pF at each centre tap, these tune the coil's 126 pH of common-mode inductance to
* about 2 f0, so the taps' mean can carry the second harmonic of the switching waveform. Their
* differential load is taken out of the fixed tank capacitance in the bank.
xctap ta_p vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.3 pF
xctan ta_n vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ same as xctap
xctbp tb_p vss sky130_fd_pr__cap_mim_m3_1 w=26.92 l=26.92 $ 1.5 pF, 1.16x core A
xctbn tb_n vss sky130_fd_pr__cap_mim_m3_1 w=26.92 l=26.92 $ same as xctbp

* varactor bias, one level a core
* A res_high_po divider between vdda and the centre tap sets each bias, so the varactors'
* gate-to-well bias at the preset holds over temperature and the resistor corners, which a bias
* current in one resistor did not (vba 0.77 to 1.43 V at the crossings). The regulator's copies
* of this divider drive vba and vbb for the first 0.5 us after enable.
xrta vdda vba vss sky130_fd_pr__res_high_po w=0.35 l=218 $ 200 kohm, 112 kohm at vba with xroa, 0.18 MHz with xcoa against supply ripple
xroa vba ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ 257 kohm, vba 0.562 of the way up from the tap puts v_centre near 0.88 V at tt
xrtb vdda vbb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ same as xrta
xrob vbb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ same as xroa
xcoa vba ct_a sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8 pF
xcob vbb ct_b sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8 pF

* varactors on core A
* The coupling MIMs are 17x the varactor maximum, so vtune reaches the varactor with at least
* 0.94 of its swing at any frequency and Kvco stays flat through the loop bandwidth.
xcap a_p ga_p sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ 5.4 pF
xcan a_n ga_n sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xrap vba ga_p vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 10 kohm, 45x the tank resistance
xran vba ga_n vss sky130_fd_pr__res_high_po w=0.35 l=10.5
* Bypass the varactors' resistors in the short window.
xmsap vba early ga_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 kohm on, 1 fF on the tank
xmsan vba early ga_n vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmsap
xvap ga_p vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=104 $ 320 fF maximum, L 0.25 for Q 8 to 20
xvan ga_n vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=104
* The kit's varactor has no n-well junction, so each group's well is added on vtune. The sign-off
* library has no substrate to n-well diode, and its substrate to deep n-well junction stands in, with
* about 1.3 times the n-well's capacitance and more leakage. Well sizes from the layout rules.
xdwap vss vtune sky130_fd_pr__model__parasitic__diode_ps2dn area=186.1 perim=54.6 $ 8 rows of 13 fingers, 12.99 by 14.33 um
xdwan vss vtune sky130_fd_pr__model__parasitic__diode_ps2dn area=186.1 perim=54.6 $ same as xdwap

* varactors on core B
xcbp b_p gb_p sky130_fd_pr__cap_mim_m3_1 w=56 l=56 $ 6.3 pF, 1.16x core A
xcbn b_n gb_n sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xrbp vbb gb_p vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xrbn vbb gb_n vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xmsbp vbb early gb_p vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmsap
xmsbn vbb early gb_n vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmsap
xvbp gb_p vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=121 $ 1.16x core A
xvbn gb_n vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=121
xdwbp vss vtune sky130_fd_pr__model__parasitic__diode_ps2dn area=219.3 perim=61.6 $ 11 rows of 11 fingers, 11.15 by 19.67 um
xdwbn vss vtune sky130_fd_pr__model__parasitic__diode_ps2dn area=219.3 perim=61.6 $ same as xdwbp
.ends osc_core
