* Behavioural PLL blocks

* Switches are tanh functions of 25 mV width (100 mV in the pump) and latches
* settle in 5 ps. Every timed output is the latch node itself through an RC of
* 15 to 25 ps, because a sharper output edge is timed only to the nearest time
* step, which showed as 5 ps jumps in the phase error.
.func beh_on(x, level) {0.5*(1 + tanh((x - level)/0.025))}
.func beh_level(x, supply) {supply*beh_on(x, 0.5*supply)}
.func beh_soft(x, level) {0.5*(1 + tanh((x - level)/0.1))}

* Latch cell
* Tracks the input while ck is high and holds on the capacitor while it is low.
* The 1 G leak only gives the held node a DC path.
.subckt beh_latch d ck q rst supply vss
bq vss q i = {0.002*(1 - beh_on(v(rst), 0.5*v(supply)))*beh_on(v(ck), 0)*(beh_level(v(d), v(supply)) - v(q)) - 0.01*beh_on(v(rst), 0.5*v(supply))*v(q)}
cq q vss 10f
rq q vss 1g
.ends beh_latch

* Toggle stage
* ck is differential (ck_p - ck_n), so a single-ended clock uses a mid-supply ck_n.
.subckt beh_toggle ck_p ck_n q rst supply vss
bclk ck vss v = {v(ck_p) - v(ck_n)}
bclkb ckb vss v = {v(ck_n) - v(ck_p)}
binv qb vss v = {v(supply) - beh_level(v(q), v(supply))}
xmaster qb ckb master rst supply vss beh_latch
xslave master ck q rst supply vss beh_latch
.ends beh_toggle

* Edge flip-flop with reset
.subckt beh_dff d ck q rst supply vss
bclk cka vss v = {v(ck) - 0.5*v(supply)}
bclkb ckb vss v = {0.5*v(supply) - v(ck)}
xmaster d ckb master rst supply vss beh_latch
xslave master cka q rst supply vss beh_latch
.ends beh_dff

* Oscillator
* The phase is f0*time plus an integrated excess, so the integrator node stays
* a few cycles in size and the solver tolerances never scale with the run length.
.subckt oscillator vdda vss vtune en mode bank0 bank1 bank2 ib_osc ib_reg ib_tapa ib_tapb out_p out_n
.param f0=3.2g kvco=120meg band_step=40meg v_centre=0.85 swing=0.3
bexcess vss excess i = {1n*u(time)*(band_step*(8*beh_on(v(mode), 0.5*v(vdda)) + 4*beh_on(v(bank2), 0.5*v(vdda)) + 2*beh_on(v(bank1), 0.5*v(vdda)) + beh_on(v(bank0), 0.5*v(vdda)) - 8) + kvco*(v(vtune) - v_centre))}
cexcess excess vss 1n
rexcess excess vss 1t
bwave wave vss v = {beh_on(v(en), 0.5*v(vdda))*sin(2*pi*(f0*time + v(excess)))}
bp drive_p vss v = {v(vdda) - 0.25 + 0.5*swing*v(wave)}
bn drive_n vss v = {v(vdda) - 0.25 - 0.5*swing*v(wave)}
rp drive_p out_p 100
rn drive_n out_n 100
cp out_p vss 5f
cn out_n vss 5f

* varactor load
cvtune vtune vss 0.8p

* bias pins
rosc ib_osc vss 30k
rreg ib_reg vss 30k
rtapa ib_tapa vss 30k
rtapb ib_tapb vss 30k
.ends oscillator

* Divider by 32
.subckt divider vdda vss in_p in_n div rst ib_div ib_c2c
bmid mid vss v = {0.5*v(vdda)}
x1 in_p in_n q1 rst vdda vss beh_toggle
x2 q1 mid q2 rst vdda vss beh_toggle
x3 q2 mid q3 rst vdda vss beh_toggle
x4 q3 mid q4 rst vdda vss beh_toggle
x5 q4 mid q5 rst vdda vss beh_toggle
bout drive vss v = {v(q5)}
rout drive div 1k
cout div vss 20f
cin_p in_p vss 10f
cin_n in_n vss 10f

* bias pins
rdiv ib_div vss 30k
rc2c ib_c2c vss 30k
.ends divider

* Phase-frequency detector
* The reset and the lock-window samples are delayed by matched lossless lines,
* because a B-source has no delay of its own.
.subckt pfd vddd vss ref div up upb dn dnb early
bone one vss v = {v(vddd)}
bzero zero vss v = 0
xup one ref qup reset vddd vss beh_dff
xdn one div qdn reset vddd vss beh_dff
band both vss v = {beh_level(v(qup), v(vddd))*beh_on(v(qdn), 0.5*v(vddd))}
treset both vss reset vss z0=50 td=150p
rreset reset vss 50

* lock window
bupd up_sent vss v = {beh_level(v(qup), v(vddd))}
bdnd dn_sent vss v = {beh_level(v(qdn), v(vddd))}
tupd up_sent vss up_late vss z0=50 td=500p
tdnd dn_sent vss dn_late vss z0=50 td=500p
rupd up_late vss 50
rdnd dn_late vss 50
xearly_up up_late qdn early_up zero vddd vss beh_dff
xearly_dn dn_late qup early_dn zero vddd vss beh_dff
bearly early_drive vss v = {v(vddd)*(1 - (1 - beh_on(v(early_up), 0.5*v(vddd)))*(1 - beh_on(v(early_dn), 0.5*v(vddd))))}
rearly early_drive early 1k
cearly early vss 10f

* outputs
bup up_drive vss v = {v(qup)}
bupb upb_drive vss v = {v(vddd) - v(qup)}
bdn dn_drive vss v = {v(qdn)}
bdnb dnb_drive vss v = {v(vddd) - v(qdn)}
rup up_drive up 1k
cup_out up vss 10f
rupb upb_drive upb 1k
cupb_out upb vss 10f
rdn dn_drive dn 1k
cdn_out dn vss 10f
rdnb dnb_drive dnb 1k
cdnb_out dnb vss 10f
cref ref vss 5f
cdiv div vss 5f
.ends pfd

* Charge pump
* Each current folds to zero within 0.1 V of its rail, like a pump out of headroom.
.subckt cp vdda vss up upb dn dnb trim0 trim1 trim2 trim3 preset hold out ibias
.param i0=490u v_centre=0.85 r_preset=300
bcode code vss v = {8*beh_on(v(trim3), 0.5*v(vdda)) + 4*beh_on(v(trim2), 0.5*v(vdda)) + 2*beh_on(v(trim1), 0.5*v(vdda)) + beh_on(v(trim0), 0.5*v(vdda))}
bpump vss out i = {i0*(1 + v(code)/16)*(1 - beh_on(v(hold), 0.5*v(vdda)))*(beh_soft(v(up), 0.5*v(vdda))*tanh(max(v(vdda) - v(out), 0)/0.1) - beh_soft(v(dn), 0.5*v(vdda))*tanh(max(v(out), 0)/0.1))}
bpreset vss out i = {beh_on(v(preset), 0.5*v(vdda))*(v_centre*v(vdda)/1.8 - v(out))/r_preset}
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f
cout out vss 50f

* bias pin
rbias ibias vss 30k
.ends cp

* Loop filter
* C3 holds only the filter part (0.2 pF). The oscillator model carries the
* varactor load (0.8 pF) on its own vtune pin.
.subckt lpf in vtune vss
c2 in vss 1.0p
r1 in zero 6.2k
c1 zero vss 56p
r3 in vtune 1.0k
c3 vtune vss 0.2p
.ends lpf

* Bias
* Each output folds to zero within 0.2 V of vdda, so an open pin stays bounded.
.subckt bias vdda vss en ib_osc ib_tapa ib_tapb ib_div ib_c2c ib_out ib_cp ib_reg
bosc vdda ib_osc i = {20u*beh_on(v(en), 0.5*v(vdda))*tanh(max(v(vdda) - v(ib_osc), 0)/0.2)}
btapa vdda ib_tapa i = {20u*beh_on(v(en), 0.5*v(vdda))*tanh(max(v(vdda) - v(ib_tapa), 0)/0.2)}
btapb vdda ib_tapb i = {20u*beh_on(v(en), 0.5*v(vdda))*tanh(max(v(vdda) - v(ib_tapb), 0)/0.2)}
bdiv vdda ib_div i = {20u*beh_on(v(en), 0.5*v(vdda))*tanh(max(v(vdda) - v(ib_div), 0)/0.2)}
bc2c vdda ib_c2c i = {20u*beh_on(v(en), 0.5*v(vdda))*tanh(max(v(vdda) - v(ib_c2c), 0)/0.2)}
bout vdda ib_out i = {20u*beh_on(v(en), 0.5*v(vdda))*tanh(max(v(vdda) - v(ib_out), 0)/0.2)}
bcp vdda ib_cp i = {20u*beh_on(v(en), 0.5*v(vdda))*tanh(max(v(vdda) - v(ib_cp), 0)/0.2)}
breg vdda ib_reg i = {20u*beh_on(v(en), 0.5*v(vdda))*tanh(max(v(vdda) - v(ib_reg), 0)/0.2)}
.ends bias

* Output buffer
.subckt outbuf vdda vss in_p in_n clk_p clk_n ib_out
bp drive_p vss v = {v(vdda)*beh_on(v(in_p) - v(in_n), 0)}
bn drive_n vss v = {v(vdda)*beh_on(v(in_n) - v(in_p), 0)}
rp drive_p clk_p 50
rn drive_n clk_n 50
cin_p in_p vss 10f
cin_n in_n vss 10f

* bias pin
rbias ib_out vss 30k
.ends outbuf
