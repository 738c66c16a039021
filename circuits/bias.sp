* bias
.subckt bias vdda vss en ib_osc ib_tapa ib_tapb ib_div ib_c2c ib_out ib_cp ib_reg

* invert the enable
xeninvp en_b en vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xeninvn en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load

* feed the two emitter branches
xcorepa na pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same as the outputs, 20 uA
xcorepb nb pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same as the outputs, 20 uA

* set the PTAT share by one emitter against eight behind R0
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit emitter, about 10 uA
xr0 nb ne vss sky130_fd_pr__res_high_po w=1 l=15.5 $ 5.4 kohm, UT ln 8 over R0 gives 10 uA at 27 C
xqn1 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of 8 units, ratio 8 for 54 mV of delta Vbe
xqn2 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of 8 units
xqn3 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of 8 units
xqn4 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of 8 units
xqn5 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of 8 units
xqn6 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of 8 units
xqn7 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of 8 units
xqn8 vss vss ne sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one of 8 units

* add the CTAT share, Vbe over R2
* R2 on B is 5% shorter, so that B sits below A while the emitters are still off and the amplifier drives the
* current up out of the resistor-only state, which otherwise satisfies A = B at any current.
xr2a na vss vss sky130_fd_pr__res_high_po w=1 l=257 $ 84 kohm, about 9 uA of Vbe over R2, PTAT and CTAT shares cancel the resistor's TC
xr2b nb vss vss sky130_fd_pr__res_high_po w=1 l=244 $ 80 kohm, 5% below xr2a

* hold A and B equal
* An lvt NMOS pair, because A and B sit between 0.55 V (hot) and 0.85 V (cold).
xampt tail ngate vss vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ copy of xcoren, 20 uA, Vdsat 0.1 V for the hot corner
xampa pgate na tail vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion at 10 uA, L 1 for offset
xampb amp nb tail vss sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as xampa
xampla amp amp vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the mirror at half its current, so amp sits at pgate's level
xamplb pgate amp vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xampla

* bias the amplifier's tail
xcorepc ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ same as the outputs, 20 uA
xcoren ngate ngate vss vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ diode, Vov 0.1 V

* force off when disabled
xoffp pgate en vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no speed need
xoffn ngate en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no speed need

* start the core
* Sense falls only once A passes a regular NMOS threshold, which lies above the lvt pair's, so the kick holds
* until the amplifier has tail current. Sensing the tail's own gate released the kick at 1.9 uA at ss, -40 C
* with the pair cut off.
xstartpull sense vss vdda vdda sky130_fd_pr__pfet_01v8 l=10 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA pull-up
xstartsense sense na vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds sense under 30 mV once running
xstartkick pgate sense kick vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 1 to keep its leakage off pgate
xstarten kick en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no speed need

* load the gate line
cwire_pgate pgate vdda 10f $ wire 100 um

* copy to the blocks
xoutosc ib_osc pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorepa, 0.4% spread over 0.58 to 0.93 V loads
xouttapa ib_tapa pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorepa
xouttapb ib_tapb pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorepa
xoutdiv ib_div pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorepa
xoutc2c ib_c2c pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorepa
xoutout ib_out pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorepa
xoutcp ib_cp pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorepa
xoutreg ib_reg pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorepa, oscillator regulator

.ends bias
