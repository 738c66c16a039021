Quality of the bank's switched capacitance at the carrier

* bank code and mode, set from the control block
.param code = 0
.param mode = 0
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

* supply and controls
vsupply vdda 0 {vdd}
vmode mode 0 {mode*vdd}
vb0 bank0 0 {bit0*vdd}
vb1 bank1 0 {bit1*vdd}
vb2 bank2 0 {bit2*vdd}

* tank ends at the centre taps' level
* The regulator holds the taps at 0.15 to 0.22 V over the corners. The ends only bias the
* coupling switches, whose own admittance drops out of the difference between codes.
.param common = 0.175

* 1 V across each core's ends, core B in phase with the closed switch
* In mode 1 S1 joins like ends and in mode 0 S2 joins unlike ends, so with this drive the closed
* switch carries no current and each core's port sees its own bank only.
vap a_p 0 dc {common} ac 0.5 0
van a_n 0 dc {common} ac 0.5 180
vbp b_p 0 dc {common} ac 0.5 {180 - 180*mode}
vbn b_n 0 dc {common} ac 0.5 {180*mode}

xbank a_p a_n b_p b_n mode bank0 bank1 bank2 vdda 0 osc_bank

* start state
* At ff and -40 C the kit's nfet does not converge from a drain exactly at its source, and the
* operating point needed gmin stepping. Every node that an on device holds at its source or at
* its rail starts 1 mV off it instead.
.nodeset v(xbank.mode_b)={(1-mode)*0.96*vdd+1m} v(xbank.mode_on)={mode*0.96*vdd+1m}
.nodeset v(xbank.on0)={(1-bit0)*vdd+1m} v(xbank.on1)={(1-bit1)*vdd+1m} v(xbank.on2)={(1-bit2)*vdd+1m}
.nodeset v(xbank.da0)={vdd/12+1m} v(xbank.sa0)={vdd/12-1m} v(xbank.db0)={vdd/12+1m} v(xbank.sb0)={vdd/12-1m}
.nodeset v(xbank.da1)={vdd/12+1m} v(xbank.sa1)={vdd/12-1m} v(xbank.db1)={vdd/12+1m} v(xbank.sb1)={vdd/12-1m}
.nodeset v(xbank.da2)={vdd/12+1m} v(xbank.sa2)={vdd/12-1m} v(xbank.db2)={vdd/12+1m} v(xbank.sb2)={vdd/12-1m}

.control
set num_threads=1
let omega = 2*pi*3.2e9

foreach state 0 1
    * admittance of each core's port at code 0
    alterparam mode = $state
    alterparam code = 0
    reset
    ac lin 1 3.2g 3.2g
    let y_a = (i(van) - i(vap))/2
    let y_b = (i(vbn) - i(vbp))/2
    set first = $curplot

    * the same at code 7, less code 0
    alterparam code = 7
    reset
    ac lin 1 3.2g 3.2g
    let step_a = (i(van) - i(vap))/2 - {$first}.y_a
    let step_b = (i(vbn) - i(vbp))/2 - {$first}.y_b

    * Core B's ends are driven the other way round in mode 0.
    if $state = 0
        let step_b = -step_b
    end

    * quality of each step, and the capacitance that code 0 switches in
    * A bank bit closes its switches while its input is low, so the step to code 7 takes
    * capacitance out, and the capacitance is printed with its sign turned.
    let q_a = imag(step_a)/real(step_a)
    let q_b = imag(step_b)/real(step_b)
    let c_a_ff = -imag(step_a)/omega*1e15
    let c_b_ff = -imag(step_b)/omega*1e15
    echo "q_a_mode{$state} = $&q_a"
    echo "q_b_mode{$state} = $&q_b"
    echo "c_a_mode{$state}_ff = $&c_a_ff"
    echo "c_b_mode{$state}_ff = $&c_b_ff"
    set last{$state} = $curplot
end

* least of the four
let quality = vector(4)
let quality[0] = {$last0}.q_a
let quality[1] = {$last0}.q_b
let quality[2] = {$last1}.q_a
let quality[3] = {$last1}.q_b
let q_min = vecmin(quality)
echo "q_min = $&q_min"
.endc

.end
