* osc_core switching pairs and varactors, development variant
* Differs from the cell as it stood before the third attempt: the gates are coupled from the opposite outer ends, and R_G is a tenth of the cell's.
.subckt osc_core vdda vss a_p a_n b_p b_n ta_p ta_n tb_p tb_n ct_a ct_b vtune en ibias vba vbb

* enable inverter
xmeip en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmein en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load

* gate bias, a threshold replica plus a resistor drop
xmen ibias en vg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, a few mV at 20 uA
xmoff vg en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pair gates off when disabled
xrvg vg dg vss sky130_fd_pr__res_high_po w=0.35 l=5 $ 5 kohm, 0.1 V above the replica
xmnd dg dg vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ pair's channel length at 2 uA/um, near threshold
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
* Filter the gate bias, because the bias current carries the supply ripple.
xrvf vg vgf vss sky130_fd_pr__res_high_po w=0.35 l=95 $ 100 kohm, no DC current
xcvf vgf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 0.8 MHz corner

* switching pair A
* The gates are AC-coupled to the opposite taps, because at Vgs = Vct a pair has no gain to start.
xm1a ta_p gap sa vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ 0.1 V across at 4 mA needs 25 ohm, L 0.3 gave too little drive at Vct 0.2 V
xm2a ta_n gan sa vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 $ same as xm1a
xrga sa vss vss sky130_fd_pr__res_high_po w=400 l=0.5 $ R_G
xcga1 a_n gap sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, 0.8 of the tap swing reaches the gate
xcga2 a_p gan sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ same as xcga1
xrgap vgf gap vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 19 kohm, 2 MHz corner with the coupling
xrgan vgf gan vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same as xrgap

* switching pair B, 1.16x core A
xm1b tb_p gbp sb vss sky130_fd_pr__nfet_01v8 w=348 l=0.15 nf=70 ad=50.46 as=51.91 pd=368.2 ps=378.7 $ equal current density to core A
xm2b tb_n gbn sb vss sky130_fd_pr__nfet_01v8 w=348 l=0.15 nf=70 ad=50.46 as=51.91 pd=368.2 ps=378.7 $ same as xm1b
xrgb sb vss vss sky130_fd_pr__res_high_po w=460 l=0.5 $ R_G
xcgb1 b_n gbp sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5 $ 4.6 pF
xcgb2 b_p gbn sky130_fd_pr__cap_mim_m3_1 w=48.5 l=48.5 $ same as xcgb1
xrgbp vgf gbp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same as xrgap
xrgbn vgf gbn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ same as xrgap

* varactor bias, one level a core
* The regulator sources 20 uA into each of vba and vbb. Refer each bias to its own centre tap,
* so a step of the tap at start-up moves the bias with it.
xroa vba ct_a vss sky130_fd_pr__res_high_po w=0.35 l=49 $ 0.9 V above the tap, puts v_centre mid-window
xrob vbb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=49 $ same as xroa
xcoa vba ct_a sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8 pF, 0.4 MHz corner for the current's ripple, 0.4 us to settle
xcob vbb ct_b sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8 pF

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
