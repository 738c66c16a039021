* osc_reg centre tap regulator, development variant
* Differs from the cell as it stood before the third attempt: the reference resistor is 8.5 kohm (Vct about 0.175 V at tt), and each tap's decoupling is 40 pF.
.subckt osc_reg vdda vss ct_a ct_b en ibias vba vbb

* enable inverter
xmeip en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic, no load
xmein en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, no load

* bias mirror
xmen ibias en bn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch
xmnd bn bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA, L 1 for matching
xmnm bp bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA
xmpd bp bp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 uA/um
xmpr vref bp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA into the reference resistor
xmpt tail bp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA amplifier tail
* Take the varactor biases from this mirror, whose long channels hold them against a supply ripple.
* A short-channel copy in the core moved them by 7 mV for 10 mV of supply, a -25 dBc spur at tt.
xmpva vba bp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA to core A's varactor bias
xmpvb vbb bp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA to core B's varactor bias

* reference, the bias current into a resistor
xrref vref vss vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ 10 kohm, Vct 0.2 V at 20 uA
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
* Filter the reference, because the bias current carries the supply ripple and Vct follows it.
xrfr vref vfilt vss sky130_fd_pr__res_high_po w=0.35 l=95 $ 100 kohm, no DC current
xcfr vfilt vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 0.8 MHz corner, 0.2 us to settle at enable

* sense the mean of the two taps
xrsa ct_a sense vss sky130_fd_pr__res_high_po w=0.35 l=2 $ 2 kohm
xrsb ct_b sense vss sky130_fd_pr__res_high_po w=0.35 l=2 $ 2 kohm

* error amplifier
* A PMOS pair, because both inputs sit near 0.2 V.
xmi1 d1 sense tail vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA a side
xmi2 gp vfilt tail vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as xmi1
xml1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, L 1 for gain
xml2 gp d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xml1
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
xcda ct_a vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ 10 pF, 2.5 ohm at 6.4 GHz
xcdb ct_b vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ same as xcda
.ends osc_reg
