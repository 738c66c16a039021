* bias
.subckt bias vdda vss en ib_osc ib_tapa ib_tapb ib_div ib_c2c ib_out ib_cp ib_reg

* invert the enable
xeninvp en_b en vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xeninvn en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load

* set the current
xcoren1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 6.7, L 2 to hold the ratio
xcoren2 pgate ngate source vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ K = 4 units of xcoren1, gm/ID 13
xcorer source vss vss sky130_fd_pr__res_high_po w=1.41 l=24 $ 5.9 kOhm sets 20 uA at tt
xcorep1 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ Vov 0.22 V, leaves 0.8 V for outputs
xcorep2 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ Vov 0.22 V, leaves 0.8 V for outputs

* force off when disabled
xoffp pgate en vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no speed need
xoffn ngate en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no speed need

* start the core
* Sense stays high until ngate rises, so the kick pulls pgate down only while the core is off.
xstartpull sense vss vdda vdda sky130_fd_pr__pfet_01v8 l=10 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.1 uA pull-up while running
xstartsense sense ngate vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds sense at 13 mV
xstartkick pgate sense kick vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 pA once started
xstarten kick en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no speed need

* load the gate line
cwire_pgate pgate vdda 10f $ wire 100 um

* copy to the blocks
xoutosc ib_osc pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorep2, 0.4% spread over 0.58 to 0.93 V loads
xouttapa ib_tapa pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorep2, 0.4% spread over 0.58 to 0.93 V loads
xouttapb ib_tapb pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorep2, 0.4% spread over 0.58 to 0.93 V loads
xoutdiv ib_div pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorep2, 0.4% spread over 0.58 to 0.93 V loads
xoutc2c ib_c2c pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorep2, 0.4% spread over 0.58 to 0.93 V loads
xoutout ib_out pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorep2, 0.4% spread over 0.58 to 0.93 V loads
xoutcp ib_cp pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorep2, 0.4% spread over 0.58 to 0.93 V loads
xoutreg ib_reg pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of xcorep2, oscillator regulator

.ends bias
