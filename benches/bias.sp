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

* Measure inside the control block, because the start is timed to 90% of each run's own settled current
* and a batch-mode measure cannot take another measure's result as its level.
.control
set num_threads=1
tran 1n 8u 0 5n

* measure the settled currents, least and greatest over the outputs
let least = 1
let greatest = 0
foreach output osc tapa tapb div c2c out cp reg
  meas tran settled_$output avg i(vsense_$output) from=3.5u to=4u
  if settled_$output < least
    let least = settled_$output
  end
  if settled_$output > greatest
    let greatest = settled_$output
  end
end
let bias_ib_ua = settled_div * 1e6
let bias_ib_min_ua = least * 1e6
let bias_ib_max_ua = greatest * 1e6

* read the load levels and the power
meas tran load_low avg v(load_osc) from=3.5u to=4u
meas tran load_high avg v(load_cp) from=3.5u to=4u
let bias_load_low_v = load_low
let bias_load_high_v = load_high
let supply_power = -i(vsupply) * v(vdda)
meas tran supply_power_w avg supply_power from=3.5u to=4u
let bias_power_uw = supply_power_w * 1e6

* time the start from the ramp and from enable, to 90% of the settled current
let level = 0.9 * settled_div
meas tran start_s when i(vsense_div)=$&level rise=1 from=0 to=4u
meas tran enable_s when i(vsense_div)=$&level rise=1 td=6u
let bias_start_us = start_s * 1e6
let bias_enable_us = (enable_s - 6e-6) * 1e6

* measure the current with enable low
meas tran off_a max i(vsense_div) from=5.5u to=6u
let bias_off_na = off_a * 1e9

echo "bias_ib_ua = $&bias_ib_ua"
echo "bias_ib_min_ua = $&bias_ib_min_ua"
echo "bias_ib_max_ua = $&bias_ib_max_ua"
echo "bias_load_low_v = $&bias_load_low_v"
echo "bias_load_high_v = $&bias_load_high_v"
echo "bias_power_uw = $&bias_power_uw"
echo "bias_start_us = $&bias_start_us"
echo "bias_enable_us = $&bias_enable_us"
echo "bias_off_na = $&bias_off_na"
.endc
.end
