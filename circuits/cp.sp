* charge pump
.subckt cp vdda vss up upb dn dnb trim0 trim1 trim2 trim3 preset hold out ibias

* mirror the bias current
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2 uA/um, Vgs 0.69 V in the dev sweep

* divide the supply for vref
* vref is 2/5 of vdda and drives four R1 units, so Icp times R1 moves only with the supply
xrt1 vdda rt1 vss sky130_fd_pr__res_high_po w=1.41 l=72.5  $ 17 kohm unit, 21 uA in the divider
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=1.41 l=72.5  $ 17 kohm unit, 21 uA in the divider
xrt3 rt2 vref vss sky130_fd_pr__res_high_po w=1.41 l=72.5  $ 17 kohm unit, 21 uA in the divider
xrb1 vref rb1 vss sky130_fd_pr__res_high_po w=1.41 l=72.5  $ same unit as the top
xrb2 rb1 vss vss sky130_fd_pr__res_high_po w=1.41 l=72.5  $ same unit as the top

* regulate vref across the resistor
xmta tail_r ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 20 uA tail, copy of mbias
xmia ra vref tail_r vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1 uA/um, lvt for the 0.72 V input
xmib gvi sref tail_r vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches mia
xmla ra ra vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1 uA/um
xmlb gvi ra vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches mla
xcvi gvi vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.46 pF dominant pole of the reference loop

* make the reference current
xmvi p1 gvi sref vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1.5 uA/um at 30 uA
xrr1 sref rr1 vss sky130_fd_pr__res_high_po w=1.41 l=25.72  $ six R1 units, 37.2 kohm, sets I0 near 350 uA
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1.41 l=25.72  $ six R1 units
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1.41 l=25.72  $ six R1 units
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=1.41 l=25.72  $ six R1 units
xrr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=1.41 l=25.72  $ six R1 units
xrr6 rr5 vss vss sky130_fd_pr__res_high_po w=1.41 l=25.72  $ six R1 units
xmp1 p1 p1 vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1.5 uA/um
xmp1m n1 p1 vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1:1 copy of mp1
xmn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22  $ 16 units of 2/1, 1 uA/um

* add the trim slices
xms16 sd16 n1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22  $ 16 of 16 units
xmw16 pcx vdda sd16 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ static trim switch, W scaled with the slice
xmst0 sdt0 n1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 of 16 units
xmwt0 pcx trim0 sdt0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static trim switch, W scaled with the slice
xmst1 sdt1 n1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 of 16 units
xmwt1 pcx trim1 sdt1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static trim switch, W scaled with the slice
xmst2 sdt2 n1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 4 of 16 units
xmwt2 pcx trim2 sdt2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ static trim switch, W scaled with the slice
xmst3 sdt3 n1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ 8 of 16 units
xmwt3 pcx trim3 sdt3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ static trim switch, W scaled with the slice

* mirror to the up side
* Each replica branch carries a dummy switch so its cascode source sits where the pump's does.
xmp2 p2z pcy vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=80 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16  $ 0.5 uA/um at code 15, L 1 keeps it saturated with 0.17 V at ss
xmp2s p2s vss p2z vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 1/16 of msuo
xmp2c pcy pcx p2s vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16  $ 1/16 of mpco, 0.8 uA/um
xrp pcy pcx vss sky130_fd_pr__res_high_po w=1.41 l=12  $ 3.0 kohm, 0.14 V of cascode margin at code 8
xmp3 p3z pcy vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=80 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16  $ 1:1 copy of mp2 for the down side
xmp3s p3s vss p3z vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ copy of mp2s
xmp3c cx pcx p3s vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16  $ copy of mp2c

* mirror to the down side
xrc cx cy vss sky130_fd_pr__res_high_po w=1.41 l=22.8  $ 5.5 kohm, centres the static offset at ss between vtune 0.4 and 1.3 V
xmn2c cy cx c2s vss sky130_fd_pr__nfet_01v8 l=0.5 w=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 1/16 of mnco, 1.6 uA/um
xmn2s c2s vdda cz vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/16 of msdo
xmn2 cz cy vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 2.3 uA/um at code 8

* servo the down side to the up side at vtune
* The replica stack copies one sixteenth of both pump paths, switches included, and meets at rep.
* The amplifier adds or removes current at the down mirror's diode until rep sits at out, so the
* down current equals the up current at the present vtune. cy stays a low-impedance diode node,
* which leaves rep with its MIM as the servo's one slow pole.
xmp4 p4z pcy vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=80 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16  $ copy of mp2
xmp4s p4s vss p4z vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 1/16 of msuo
xmp4c rep pcx p4s vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16  $ 1/16 of mpco
xmn3c rep cx c3s vss sky130_fd_pr__nfet_01v8 l=0.5 w=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 1/16 of mnco
xmn3s c3s vdda c3z vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/16 of msdo
xmn3 c3z cy vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 1/16 of mn
xcrep rep vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF, servo crossover near 9 MHz, half the pole at cy

* filter the servo's view of out
* The ripple on out at each pulse would otherwise reach the down mirror straight through the
* amplifier, about 38 uA of down current per 20 mV. The corner is 2.2 MHz as drawn, well below the 100 MHz pulses.
xrof out outf vss sky130_fd_pr__res_high_po w=0.35 l=35  $ about 36 kohm, 2.2 MHz corner with xcof
xcof outf vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 2 pF

* compare rep with out on both input pairs
* The NMOS pair works down to about 0.55 V and the PMOS pair up to about 1.05 V at ss, so the
* two together cover vtune 0.4 to 1.3 V. Each pair's currents are summed on the side they push.
xmsnt tail_sn ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 uA tail, 1/5 of mbias
xmsa sps rep tail_sn vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion for gm/Id near 20
xmsb spk outf tail_sn vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches msa
xmspt tail_sp p1 vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 uA tail, 1/5 of mp1
xmsc snk rep tail_sp vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion for gm/Id near 20
xmsd sns outf tail_sp vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches msc
xmsps sps sps vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ source path, 1 uA/um
xmspk spk spk vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink path, matches msps
xmsns sns sns vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ source path, 2 uA/um
xmsnk snk snk vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sink path, matches msns
xmsm1 sps sns vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ folds the PMOS pair into the source path
xmsm2 snk spk vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ folds the NMOS pair into the sink path
xmso1 cy sps vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 with msps, up to 8 uA into the diode
xmso2 cy snk vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 with msnk

* drive the pump currents
xmp upz pcy vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=1280 nf=32 ad=185.6 as=197.2 pd=1289.28 ps=1369.86  $ 16 x mp2, 0.4 uA/um at code 8
xmn dnz cy vss vss sky130_fd_pr__nfet_01v8 l=1 w=320 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22  $ 16 x mn2, 2.3 uA/um at code 8

* steer below the cascodes
* The switches sit between each source and a pair of cascodes, so the switched nodes stay at a
* fixed voltage while out moves. With the switches at the cascode drains, their node followed out
* during a pulse and was then emptied into dump, which cost 30% of the charge of a 1 ns pulse.
xmsuo uco gu_o upz vdda sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22  $ minimum L, 2.5 um fingers as in the replica switches
xmsud ucd gu_d upz vdda sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22  $ matches msuo
xmpco out pcx uco vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=960 nf=32 ad=139.2 as=147.9 pd=969.28 ps=1029.86  $ 0.55 uA/um at code 8, 30 um fingers as in the replicas
xmpcd dump pcx ucd vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=960 nf=32 ad=139.2 as=147.9 pd=969.28 ps=1029.86  $ matches mpco
xcuco uco vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2  $ 0.46 pF, matches the drift charge of dco so the two tails cancel between pulses
xmsdo dco gd_o dnz vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22  $ 25 ohm with Vgs 1.5 V, 1 um fingers as in the replica switches
xmsdd dcd gd_d dnz vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22  $ matches msdo
xmnco out cx dco vss sky130_fd_pr__nfet_01v8 l=0.5 w=480 nf=16 ad=69.6 as=78.3 pd=484.64 ps=545.22  $ 1.1 uA/um at code 8, 30 um fingers as in the replicas
xmncd dump cx dcd vss sky130_fd_pr__nfet_01v8 l=0.5 w=480 nf=16 ad=69.6 as=78.3 pd=484.64 ps=545.22  $ matches mnco

* hold dump at out
xmtb tail_b ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ 60 uA tail, 3 x mbias
xmic ba out tail_b vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 1.5 uA/um, lvt for vtune down to 0.55 V
xmid dump dump tail_b vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ matches mic
xmlc ba ba vdda vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ mirror load
xmld dump ba vdda vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ matches mlc
xmte tail_p p1 vdda vdda sky130_fd_pr__pfet_01v8_lvt l=1 w=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  $ 60 uA tail, 2 x mp1
xmie bb out tail_p vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 1.5 uA/um, covers vtune below 0.6 V
xmif dump dump tail_p vdda sky130_fd_pr__pfet_01v8_lvt l=0.5 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ matches mie
xmle bb bb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ mirror load
xmlf dump bb vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches mle
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5  $ 4 pF holds dump through short single-sided pulses

* decode hold and preset
xmnor1 norp hold vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum logic
xmnor2 parkb preset norp vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum logic
xmnor3 parkb hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmnor4 parkb preset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmpk1 park parkb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum logic
xmpk2 park parkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic
xmpre1 presetb preset vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum logic
xmpre2 presetb preset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic

* drive the up switches
* Hold and preset force both switches onto dump, so the sources keep running and out floats.
* gu_o is built from up and gu_d from upb, through three-stage paths.
* The pull-up on gu_d (mub7) is kept weak so the dump switch opens late. Each UP pulse otherwise
* carried about 27 fC more than a DN pulse of the same width (tt), an offset of 35 ps in lock.
xmua1 ua1 up vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W 1 inverter, 5 fF at the port
xmua2 ua1 up vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W 1 inverter, 5 fF at the port
xmua3 uan park vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, acts as W 2
xmua4 ua2 ua1 uan vdda sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, acts as W 2
xmua5 ua2 ua1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W 2 stage into 55 fF
xmua6 ua2 park vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ park pull-down
xmua7 gu_o ua2 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ W 12 into the 70 fF switch gate
xmua8 gu_o ua2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W 2, turns the out switch on late to cancel the refill of uco from the dump share
xmub1 ub1 upb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W 1 inverter, 5 fF at the port
xmub2 ub1 upb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W 1 inverter, 5 fF at the port
xmub3 ub2 ub1 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W 2 stage into 55 fF
xmub4 ub2 parkb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ park pull-up
xmub5 ub2 ub1 ubn vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, acts as W 2
xmub6 ubn parkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, acts as W 2
xmub7 gu_d ub2 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W 2 pull-up, UP and DN pulse charge within 3.3 fC at tt and ff
xmub8 gu_d ub2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ same as mua8

* drive the down switches
* The NMOS switch gates are 30 fF, so the last stage is W 2 for a delay close to the up side.
xmda1 da1 dnb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W 1 inverter, 5 fF at the port
xmda2 da1 dnb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W 1 inverter, 5 fF at the port
xmda3 da2 da1 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W 2 stage
xmda4 da2 parkb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ park pull-up
xmda5 da2 da1 dan vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, acts as W 2
xmda6 dan parkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, acts as W 2
xmda7 gd_o da2 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ W 2, 30 fF switch gate
xmda8 gd_o da2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W 2, 30 fF switch gate
xmdb1 db1 dn vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W 1 inverter, 5 fF at the port
xmdb2 db1 dn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W 1 inverter, 5 fF at the port
xmdb3 dbn park vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, acts as W 2
xmdb4 db2 db1 dbn vdda sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ series pair, acts as W 2
xmdb5 db2 db1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W 2 stage
xmdb6 db2 park vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ park pull-down
xmdb7 gd_d db2 vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as mda7
xmdb8 gd_d db2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as mda8

* preset out to v_centre
* v_centre is the varactor bias, 0.562 of the way from the centre tap to vdda, less the varactor's
* own offset. The level is therefore 4/9 of vdda plus a copy of the bias current through the
* divider's 2.2 kohm, which stands for the tap's share as the regulator sets the tap with the same
* current in res_high_po. The kit moves the varactor's offset by 0.11 V with the process, which no
* level here follows. Everything is switched off outside preset to save 0.4 mW.
xmpm pdn ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ copy of mbias, 20 uA
xmps pd preset pdn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drain-side switch, leaves the copy's Vgs alone
xmpd pd pd vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA/um and L 1 as in the regulator's mirror
xmpoff pd preset vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the mirror off outside preset
xmpo vc pd vdda vdda sky130_fd_pr__pfet_01v8 l=1 w=6.7 nf=2 ad=0.97 as=1.94 pd=7.28 ps=14.56  $ 1.67 x mpd, 33 uA in 2.2 kohm is 0.44 of the tap's 20 uA in 8.5 kohm
xrpt1 vdda vc vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ 20 kohm unit, same width as the varactor bias resistors
xrpt2 vdda vc vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ same unit
xrpt3 vdda vc vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ same unit
xrpt4 vdda vc vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ same unit
xrpb1 vc vf vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ same unit, 5 below 4 above give 4/9 vdda
xrpb2 vc vf vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ same unit
xrpb3 vc vf vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ same unit
xrpb4 vc vf vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ same unit
xrpb5 vc vf vss sky130_fd_pr__res_high_po w=0.35 l=19.6  $ same unit
xmpf vf preset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ foot, so the divider draws current only in preset
cw_vc vc vss 3f  $ wire 30 um across the resistor bank

* pass the level through a T-switch
* Outside preset vc floats to vdda, so the divider-side gate sits at Vgs = 0 with about 0.9 V across
* it. The midpoint is parked on dump, which follows out, so that this leakage goes into dump and
* the out-side gate holds at most about 30 mV (ff, 125 C).
xmprn2 mid preset vc vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ twice the old single gate, so the pair keeps the preset's settling time
xmprp2 mid presetb vc vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ twice the old single gate, lvt for the 0.8 to 0.95 V level
xmprn1 out preset mid vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ matches mprn2
xmprp1 out presetb mid vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ matches mprp2
xmpkn mid presetb dump vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries only mprp2's leakage, 6 uA at ff and 125 C
xmpkp mid preset dump vdda sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ keeps the park on above vtune 1 V, where mpkn fades
cw_mid mid vss 2f  $ wire 20 um between the two gates

* add wire loads
cw_out out vss 10f  $ wire 100 um
.ends cp
