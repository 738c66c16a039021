Bias start-up and output currents

* ramp the supply from 0 V
vsupply vdda vss pwl(0 0 1u {vdd})
vground vss 0 0

* drop enable for 2 us once settled
ven en vss pwl(0 0 1u {vdd} 4u {vdd} 4.01u 0 6u 0 6.01u {vdd})

xbias vdda vss en ib_osc ib_tapa ib_tapb ib_div ib_c2c ib_out ib_cp ib_reg bias

* load each output with a diode between 0.5 and 0.9 V
vsense_osc ib_osc load_osc 0
xload_osc load_osc load_osc vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
vsense_tapa ib_tapa load_tapa 0
xload_tapa load_tapa load_tapa vss vss sky130_fd_pr__nfet_01v8 l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vsense_tapb ib_tapb load_tapb 0
xload_tapb load_tapb load_tapb vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsense_div ib_div load_div 0
xload_div load_div load_div vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_c2c ib_c2c load_c2c 0
xload_c2c load_c2c load_c2c vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_out ib_out load_out 0
xload_out load_out load_out vss vss sky130_fd_pr__nfet_01v8 l=1 w=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
vsense_cp ib_cp load_cp 0
xload_cp load_cp load_cp vss vss sky130_fd_pr__nfet_01v8 l=1.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_reg ib_reg load_reg 0
xload_reg load_reg load_reg vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Use gear, because trap rings on the output current after enable drops and reads hundreds of nA of false off current.
.option method=gear
.tran 1n 8u 0 5n

* measure the settled currents
.meas tran bias_ib_ua avg par('i(vsense_div) * 1e6') from=3.5u to=4u
.meas tran bias_ib_min_ua avg par('min(min(min(i(vsense_osc), i(vsense_tapa)), min(i(vsense_tapb), i(vsense_div))), min(min(i(vsense_c2c), i(vsense_out)), min(i(vsense_cp), i(vsense_reg)))) * 1e6') from=3.5u to=4u
.meas tran bias_ib_max_ua avg par('max(max(max(i(vsense_osc), i(vsense_tapa)), max(i(vsense_tapb), i(vsense_div))), max(max(i(vsense_c2c), i(vsense_out)), max(i(vsense_cp), i(vsense_reg)))) * 1e6') from=3.5u to=4u
.meas tran bias_load_low_v avg v(load_osc) from=3.5u to=4u
.meas tran bias_load_high_v avg v(load_cp) from=3.5u to=4u
.meas tran bias_power_uw avg par('-i(vsupply) * v(vdda) * 1e6') from=3.5u to=4u

* time the start from the ramp and from enable
* The start is timed to 18 uA, 90% of the nominal output, because the settled value is not known within the run.
.meas tran bias_start_us find par('time * 1e6') when par('i(vsense_div) * 1e6')=18 rise=1 from=0 to=4u
.meas tran bias_enable_us find par('(time - 6e-6) * 1e6') when par('i(vsense_div) * 1e6')=18 rise=1 td=6u

* measure the current with enable low
.meas tran bias_off_na max par('i(vsense_div) * 1e9') from=5.5u to=6u
.end
