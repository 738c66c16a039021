* osc_bank mode switches and capacitor bank
.subckt osc_bank a_p a_n b_p b_n mode bank0 bank1 bank2 vdda vss

* mode switch gate rail
* Drive the gates of S1 and S2 from vgl, 0.96 of vdda, rather than from vdda. Their channels
* follow the tank's outer ends, which dip about 70 mV below ground, and with the gate at vdda
* that put 1.97 V from gate to channel at 1.89 V. At 1.71 V the gates still get 1.64 V, which
* raises S1's on-resistance at ss from 20.4 to 21.5 ohm. The bank switches sit at vsd and keep vdda.
xrgt vdda vgl vss sky130_fd_pr__res_high_po w=2.85 l=3.2 $ 0.5 kohm, rail back within 6 mV 28 ns after a mode switch at ss
xrgb vgl vss vss sky130_fd_pr__res_high_po w=2.85 l=104.6 $ 12 kohm, 24x xrgt for 0.96 of vdda, 1.81 V at 1.89 V, 140 uA
xcgl1 vgl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF units, 10 pF holds the rail within 10% as a mode line rises
xcgl2 vgl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcgl3 vgl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcgl4 vgl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcgl5 vgl vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* control inverters
xmin0 mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1 ns into the 1.5 pF mode line at ss
xmip0 mode_b mode vgl vgl sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2x the NMOS for equal strength
xmin1 on0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 150 ohm against the switches' overlap
xmip1 on0 bank0 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x the NMOS for equal strength
xmin2 on1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmin1
xmip2 on1 bank1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x the NMOS for equal strength
xmin3 on2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmin1
xmip3 on2 bank2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x the NMOS for equal strength
xmin4 mode_on mode_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as xmin0, S1 gets its own driver
xmip4 mode_on mode_b vgl vgl sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2x the NMOS

* gate line decoupling
* The switches' overlap couples the tank's second harmonic onto the gate lines, 25 mV peak
* at ff even with these drivers, and that rides above vdd or below vss. About 10 fF per um
* of switch width holds it under 10 mV.
xcdm0 mode_b vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF, 120 um of S2
xcdm1 mode_on vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF, 120 um of S1
xcd0 on0 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 52 um of bit 0
xcd1 on1 vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 104 um of bit 1
xcd2 on2 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 208 um of bit 2

* bank switch bias
* Hold the bank switches' source, drain and local bulk at 0.15 V rather than at vss. The tank's
* common-mode step at start-up pulls these nodes about 80 mV below their bias, and from 0 V
* that put 1.99 V across a closed switch at ff.
xrsdt vdda vsd vss sky130_fd_pr__res_high_po w=0.35 l=116 $ 110 kohm
xrsdb vsd vss vss sky130_fd_pr__res_high_po w=0.35 l=10.5 $ 10 kohm, vsd 0.15 V at 15 uA
xcsd vsd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, keeps vsd within 30 mV through the step

* fixed tank capacitance
xcfa a_p a_n sky130_fd_pr__cap_mim_m3_1 w=7.68 l=7.68 $ 0.125 pF, sets band 8 with the core's tap capacitors and the drawn bank's wiring
xcfb b_p b_n sky130_fd_pr__cap_mim_m3_1 w=8.28 l=8.28 $ 0.145 pF, the same for core B

* coupling capacitors between like nodes
xccp a_p b_p sky130_fd_pr__cap_mim_m3_1 w=9.66 l=9.66 $ Cc 195 fF, S1 and 20 fF of drawn wiring between the cores add to it
xccn a_n b_n sky130_fd_pr__cap_mim_m3_1 w=9.66 l=9.66

* S1 across Cc, closed in mode 1
xms1p a_p mode_on b_p ws1p sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ low Vt for more drive at the gate rail, 13 ohm measured at tt
xms1n a_n mode_on b_n ws1n sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* Tie R_B of S1 and S2 to the tank node rather than vss: with the bulk at 0 V the
* bulk follows the tank swing down to -0.45 V and puts 2.24 V from gate to bulk.
xrs1p ws1p a_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ R_B, 19 kohm
xrs1n ws1n a_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* S2 between unlike nodes, closed in mode 0
xms2p a_p mode_b b_n ws2p sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ same as S1
xms2n a_n mode_b b_p ws2n sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xrs2p ws2p a_p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ R_B
xrs2n ws2n a_n vss sky130_fd_pr__res_high_po w=0.35 l=20

* bank on core A, bit k is 2^k times the unit
xca0p a_p da0 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 $ 61 fF, 30 fF across the core
xca0n a_n sa0 sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51
xma0 da0 on0 sa0 wa0 sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 32 ohm from the 760 ohm um of the dev sweep at vgs 1.8, Q 50 on
xba0d da0 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20 $ drain bias
xba0s sa0 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20 $ source bias
xra0 wa0 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20 $ R_B

xca1p a_p da1 sky130_fd_pr__cap_mim_m3_1 w=7.78 l=7.78 $ 121 fF
xca1n a_n sa1 sky130_fd_pr__cap_mim_m3_1 w=7.78 l=7.78
xma1 da1 on1 sa1 wa1 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 16 ohm
xba1d da1 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xba1s sa1 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xra1 wa1 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20

xca2p a_p da2 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02 $ 243 fF
xca2n a_n sa2 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xma2 da2 on2 sa2 wa2 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ 8 ohm
xba2d da2 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xba2s sa2 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xra2 wa2 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20

* bank on core B, 1.16x core A
xcb0p b_p db0 sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95 $ 71 fF
xcb0n b_n sb0 sky130_fd_pr__cap_mim_m3_1 w=5.95 l=5.95
xmb0 db0 on0 sb0 wb0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ 27 ohm
xbb0d db0 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xbb0s sb0 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb0 wb0 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20

xcb1p b_p db1 sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37 $ 140 fF
xcb1n b_n sb1 sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
xmb1 db1 on1 sb1 wb1 sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ 14 ohm
xbb1d db1 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xbb1s sb1 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb1 wb1 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20

xcb2p b_p db2 sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91 $ 284 fF
xcb2n b_n sb2 sky130_fd_pr__cap_mim_m3_1 w=11.91 l=11.91
xmb2 db2 on2 sb2 wb2 sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2 $ 7 ohm
xbb2d db2 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xbb2s sb2 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
xrb2 wb2 vsd vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends osc_bank
