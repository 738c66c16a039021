* osc_core switching pairs and varactors
.subckt osc_core vdda vss a_p a_n b_p b_n ta_p ta_n tb_p tb_n ct_a ct_b vtune en ibias

* bias input and reference leg
xmnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode at 20 uA, gm/ID 14, L 1 for matching
xmnm xm1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 5x mirror, 100 uA
xmne pg en xm1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, 0.1 V drop at 100 uA
xmpd pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA/um, vsg 0.95 V
xmpu pg en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the supply devices off when en is low

* tank supply devices
xmta ct_a pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=195 l=0.5 nf=39 ad=29 as=29 pd=211.6 ps=211.6 $ 39x, 3.9 mA, same 20 uA/um as the diode
xmtb ct_b pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=225 l=0.5 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34 $ 45x, 4.5 mA, core B has 1/1.16 of core A's tank resistance

* centre tap decoupling
xcca ct_a vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, holds the centre tap at AC ground
xccb ct_b vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

* switching pair A
xm1a ta_p ta_n sa vss sky130_fd_pr__nfet_01v8 w=128 l=0.3 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ 15 uA/um at rest, gm/ID 13 for start-up at ss, L 0.3 for flicker
xm2a ta_n ta_p sa vss sky130_fd_pr__nfet_01v8 w=128 l=0.3 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ same as xm1a
xrga sa vss vss sky130_fd_pr__res_high_po w=40 l=0.5 $ R_G, 14 ohm

* switching pair B
xm1b tb_p tb_n sb vss sky130_fd_pr__nfet_01v8 w=148 l=0.3 nf=32 ad=21.46 as=22.8 pd=157.28 ps=167.11 $ 1.16x core A for equal current density
xm2b tb_n tb_p sb vss sky130_fd_pr__nfet_01v8 w=148 l=0.3 nf=32 ad=21.46 as=22.8 pd=157.28 ps=167.11 $ same as xm1b
xrgb sb vss vss sky130_fd_pr__res_high_po w=46 l=0.5 $ R_G, 12 ohm

* varactor bias, one level a core
* Refer each bias to its own centre tap, so that the tank's common-mode step at start-up
* (0.1 to 0.15 V) moves the bias with it. Referred to a vdda divider, that step charged the
* bias node through the coupling MIMs and took microseconds to bleed away.
xmpva vba pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA from the 20 uA/um mirror
xmpvb vbb pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xmpva
xroa vba ct_a vss sky130_fd_pr__res_high_po w=0.35 l=16 $ 15 kohm, 0.3 V above the centre tap
xrob vbb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=16 $ same as xroa
xcoa vba ct_a sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, 2.6 MHz corner for the mirror noise
xcob vbb ct_b sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF

* varactors on core A
* The coupling MIMs are 17x the varactor maximum, so vtune reaches the varactor with at least
* 0.94 of its swing at any frequency and Kvco stays flat through the loop bandwidth.
xcap a_p ga_p sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ 5.4 pF
xcan a_n ga_n sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xrap vba ga_p vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 10 kohm, 45x the tank resistance
xran vba ga_n vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xvap ga_p vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=104 $ 320 fF maximum, L 0.25 for Q 8 to 20
xvan ga_n vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=104

* varactors on core B
xcbp b_p gb_p sky130_fd_pr__cap_mim_m3_1 w=56 l=56 $ 6.3 pF, 1.16x core A
xcbn b_n gb_n sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xrbp vbb gb_p vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xrbn vbb gb_n vss sky130_fd_pr__res_high_po w=0.35 l=10.5
xvbp gb_p vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=121 $ 1.16x core A
xvbn gb_n vtune vss sky130_fd_pr__cap_var_lvt w=1 l=0.25 vm=121
.ends osc_core
