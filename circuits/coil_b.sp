* coil_b auto-transformer
.subckt coil_b p n tap_p tap_n ct

* Tap ratio 0.75: the tap-to-tap voltage is 0.75 of the end-to-end voltage in the
* differential mode, so the switching pair's capacitance loads the tank by 0.56.

* The series resistors give Q = 11.0 at 3.2 GHz in the coil_q bench. Scale the outer
* and inner ones by one factor to move it, so the loss stays spread as it is.

* outer segments, ends to taps
lop p xop 53.9p
lon n xon 53.9p
rop xop tap_p 0.2116
ron xon tap_n 0.2116

* inner segments, taps to centre tap
lip tap_p xip 361.1p
lin tap_n xin 361.1p
rip xip ct 1.343
rin xin ct 1.343

* coupling within a half and across halves
kpi lop lip 0.6
kni lon lin 0.6
kpn1 lip lin -0.4
kpn2 lop lon -0.4
kpn3 lop lin -0.4
kpn4 lon lip -0.4

* pi capacitance to substrate
cpp p 0 22f
cpn n 0 22f
ctp tap_p 0 13f
ctn tap_n 0 13f
cct ct 0 17f
.ends coil_b
