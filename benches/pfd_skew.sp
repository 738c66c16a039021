PFD input skew with the loop's own edges

* supply the detector and the divider stages
vddd vddd vss {vdd}
vdda vdda vss {vdd}
vground vss 0 0

* drive ref through 50 ohm with 100 ps edges
vref ref_source vss pulse(0 {vdd} 3.2n 100p 100p 4.9n 10n)
rref ref_source ref 50

* clock the last two TSPC stages as in the divider chain
* Two stages are run so that the last stage's clock has the real edge of a TSPC output.
vclk clk3 vss pulse(0 {vdd} 0.5n 60p 60p 1.19n 2.5n)
vrst rst vss pwl(0 {vdd} 1n {vdd} 1.1n 0)
xtspc3 vdda vss clk3 clk4 clk4_b rst div_tspc
xtspc4 vdda vss clk4 div_stage div_b rst div_tspc
xdrive vdda vss div_stage div div_drive
cwire_clk4 clk4 vss 2.5f
cwire_div_stage div_stage vss 1f
cwire_div div vss 10f

* load the outputs like the pump switches
xpfd vddd vss ref div up upb dn dnb early pfd
cup up vss 20f
cupb upb vss 20f
cdn dn vss 20f
cdnb dnb vss 20f
cearly early vss 5f

.option method=trap
.tran 2p 35n 0 5p

* time each input from its reading point at mid-supply to the flip-flop's clock pin
.meas tran ref_delay trig v(ref) val={vdd/2} rise=3 targ v(xpfd.ref_clk) val={vdd/2} rise=3
.meas tran div_delay trig v(div) val={vdd/2} rise=3 targ v(xpfd.div_clk) val={vdd/2} rise=3
.meas tran div_rise trig v(div) val={0.2*vdd} rise=3 targ v(div) val={0.8*vdd} rise=3
.meas tran ref_at when v(ref)={vdd/2} rise=3
.meas tran div_at when v(div)={vdd/2} rise=3

* report the skew, positive when the reference path is the slower
.meas tran skew_ps param='(ref_delay - div_delay) * 1e12'
.meas tran div_edge_ps param='div_rise * 1e12'
.meas tran error_ps param='(div_at - ref_at) * 1e12'

.end
