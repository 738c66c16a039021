* coil_a auto-transformer
.subckt coil_a p n tap_p tap_n ct

* Tap ratio 0.75: the tap-to-tap voltage is 0.75 of the end-to-end voltage in the
* differential mode, so the switching pair's capacitance loads the tank by 0.56.

* The series resistors give Q = 11.0 at 3.2 GHz in the coil_q bench. Scale the outer
* and inner ones by one factor to move it, so the loss stays spread as it is.

* outer segments, ends to taps
lop p xop 62.7p
lon n xon 62.7p
rop xop tap_p 0.2451
ron xon tap_n 0.2451

* inner segments, taps to centre tap
lip tap_p xip 419.8p
lin tap_n xin 419.8p
rip xip ct 1.556
rin xin ct 1.556

* coupling within a half and across halves
kpi lop lip 0.6
kni lon lin 0.6
kpn1 lip lin -0.4
kpn2 lop lon -0.4
kpn3 lop lin -0.4
kpn4 lon lip -0.4

* pi capacitance to substrate
cpp p 0 25f
cpn n 0 25f
ctp tap_p 0 15f
ctn tap_n 0 15f
cct ct 0 20f
.ends coil_a
