* bias
.subckt bias vdda vss en ib_osc ib_tapa ib_tapb ib_div ib_c2c ib_out ib_cp ib_reg

* invert the enable
xeninvp en_b en vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xeninvn en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load

* set the current
* Run the PMOS pair near weak inversion with n diffusion in its source, so the current goes nearly as 1/R rather
* than 1/(mu R^2). n diffusion has the kit's narrowest resistance corner (10%) and a tc1 of 1.42e-3 /K, which holds
* the current where the temperature and passive corners cross.
xcoren1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, L 2 to hold the ratio
xcoren2 pgate ngate vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, L 2 to hold the ratio
xcorep1 ngate pgate psource vdda sky130_fd_pr__pfet_01v8 l=2 w=800 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 $ K = 4 units of xcorep2, 64 mV across xcorer
xcorer vdda psource vss sky130_fd_pr__res_generic_nd w=2 l=53.4 $ 3.2 kOhm sets 20 uA at tt
xcorep2 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ gm/ID 16, Vdsat 0.085 V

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
xoutosc ib_osc pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ copy of xcorep2, 0.5% spread over 0.58 to 0.93 V loads
xouttapa ib_tapa pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ copy of xcorep2, 0.5% spread over 0.58 to 0.93 V loads
xouttapb ib_tapb pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ copy of xcorep2, 0.5% spread over 0.58 to 0.93 V loads
xoutdiv ib_div pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ copy of xcorep2, 0.5% spread over 0.58 to 0.93 V loads
xoutc2c ib_c2c pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ copy of xcorep2, 0.5% spread over 0.58 to 0.93 V loads
xoutout ib_out pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ copy of xcorep2, 0.5% spread over 0.58 to 0.93 V loads
xoutcp ib_cp pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ copy of xcorep2, 0.5% spread over 0.58 to 0.93 V loads
xoutreg ib_reg pgate vdda vdda sky130_fd_pr__pfet_01v8 l=2 w=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ copy of xcorep2, oscillator regulator

.ends bias
