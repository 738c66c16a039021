* osc_reg centre tap regulator
.subckt osc_reg vdda vss ct_a ct_b en ibias vba vbb bpc

* enable inverter
xmeip en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmein en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load

* bias mirror
xmen ibias en bn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch
xmnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, L 1 for matching
xmnm bp bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA
xmpd bp bp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 uA/um
xmpr vref bp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA into the reference resistor
xmpt tail bp vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 240 uA amplifier tail, settles Vct within 12 ns of the cores' start

* reference, the bias current into a resistor
xrref vref vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ 8.5 kohm, Vct 0.17 V at 20 uA and 0.21 V at ss, where R is high
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
* Filter the reference, because the bias current carries the supply ripple and Vct follows it.
xrfr vref vfilt vss sky130_fd_pr__res_high_po w=0.35 l=95 $ 100 kohm, no DC current
xcfr vfilt vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 0.8 MHz corner, 0.2 us to settle at enable

* fast settle after enable
* The reference filter takes 0.2 us to charge from its 20 uA and the varactor biases 0.8 us
* through their dividers. For about 0.5 us after en rises, copies built from the same unit
* devices drive them. A copy of N units sits at exactly the level of its one-unit original, so the switches
* carry no current once settled, and a corner moves both alike.
xrdl en dly vss sky130_fd_pr__res_high_po w=0.35 l=190 $ 200 kohm
xcdl dly vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, 10% longer than the core's window
xmlbp late_b dly vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1, a few uA through the slow edge
xmlbn late_b dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xmlbp
xmlp late late_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmln late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load
* The copies' gates sit on bpc, a switched copy of bp. At the end of the window the output
* switches open and bpc is cut from bp, and then bpc is pulled up. Stopping the copies at
* their drains instead dumped their channel charge into bp and dipped every mirror current, which
* took 11 mV off vfilt. late_b falls too slowly to drive any of these.
xmwn win late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load
xmwp win late vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmcn late2 win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load
xmcp late2 win vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmdn win2 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load
xmdp win2 late2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmbs bpc win bp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ NMOS, bp sits 1.2 to 1.3 V below vdda
xmbu bpc win2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the copies off outside the window

* reference copy, four units
xmprc fref bpc vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ 4 x xmpr
xrrf1 fref vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ copy unit of xrref
xrrf2 fref vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ copy unit of xrref
xrrf3 fref vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ copy unit of xrref
xrrf4 fref vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ copy unit of xrref
xmsr1 fref win vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no current once settled
xmsr2 fref win vfilt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypasses xrfr in the window

* varactor bias copies, 16 units a side
* Each copy is the core's divider in 16 parallel units, so it sits at the divider's level at every
* corner. Its top is switched from vdda only while enabled and inside the window.
xmvt1 vtop en_b vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103.6 $ 30 ohm, both copies draw 112 uA, so the copies sit 3 mV low
xmvt2 vtc late vtop vdda sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.3 ps=103.6 $ same as xmvt1, off after the window
xrvat1 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat2 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat3 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat4 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat5 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat6 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat7 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat8 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat9 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat10 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat11 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat12 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat13 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat14 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat15 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrvat16 vtc fva vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrta
xrva1 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva2 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva3 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva4 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva5 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva6 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva7 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva8 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva9 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva10 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva11 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva12 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva13 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva14 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva15 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrva16 fva ct_a vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xroa
xrvbt1 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt2 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt3 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt4 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt5 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt6 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt7 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt8 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt9 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt10 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt11 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt12 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt13 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt14 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt15 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvbt16 vtc fvb vss sky130_fd_pr__res_high_po w=0.35 l=218 $ copy unit of xrtb
xrvb1 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb2 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb3 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb4 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb5 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb6 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb7 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb8 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb9 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb10 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb11 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb12 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb13 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb14 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb15 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xrvb16 fvb ct_b vss sky130_fd_pr__res_high_po w=0.35 l=280 $ copy unit of xrob
xmvan fva win vba vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ transmission gate, the NMOS carries the start
xmvap fva late vba vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=62.16 $ and the PMOS the last 0.4 V
xmvbn fvb win vbb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as xmvan
xmvbp fvb late vbb vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=62.16 $ same as xmvap

* Sink more than the copies' current from each centre tap in the window. The pass devices only
* source, so until the pairs' gates have their bias the copies would otherwise lift the taps.
xmska ct_a late_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1.7 mA at Vct, well above the copy
xmskb ct_b late_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmska

* sense the mean of the two taps
xrsa ct_a sense vss sky130_fd_pr__res_high_po w=0.35 l=2 $ 2 kohm
xrsb ct_b sense vss sky130_fd_pr__res_high_po w=0.35 l=2 $ 2 kohm

* error amplifier
* A PMOS pair, because both inputs sit near 0.2 V.
xmi1 d1 sense tail vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 120 uA a side
xmi2 gp vfilt tail vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ same as xmi1
xml1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ mirror load, L 1 for gain
xml2 gp d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ same as xml1
xmgoff gp en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pass devices off when disabled
xmloff d1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off when disabled

* pass devices, sized in the ratio of the cores' currents
xmpa ct_a gp vdda vdda sky130_fd_pr__pfet_01v8 w=200 l=0.35 nf=20 ad=29 as=31.9 pd=211 ps=232.1 $ 3.5 mA at 1.3 V of gate drive
xmpb ct_b gp vdda vdda sky130_fd_pr__pfet_01v8 w=232 l=0.35 nf=24 ad=33.64 as=36.45 pd=245.3 ps=265.7 $ 1.16x xmpa
* Tie the pass gates to vdda with a MIM, so that above the loop's dominant pole the gates
* follow a supply ripple and the pass current does not.
xcga gp vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, sets the dominant pole

* tap decoupling
* The taps carry the cores' second-harmonic current, far above the loop's bandwidth.
xcda ct_a vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ 40 pF, in series resonance with the coil's common mode at 2.8 GHz, well below 2 f0
xcdb ct_b vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ same as xcda
.ends osc_reg
