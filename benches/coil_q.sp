Coil quality factor at the carrier

* ground each centre tap and leave the inner taps on their own capacitance
xcoila a_p a_n a_tap_p a_tap_n 0 coil_a
xcoilb b_p b_n b_tap_p b_tap_n 0 coil_b

* drive 1 A between the outer ends, so v(p, n) is the differential impedance
ia a_n a_p dc 0 ac 1
ib b_n b_p dc 0 ac 1

* copy each differential voltage to a node of its own
* The measures take vr() and vi() of one node only. Batch mode cannot put either into its save
* list and saves nothing without the explicit save.
ea a_diff 0 a_p a_n 1
eb b_diff 0 b_p b_n 1
.save v(a_diff) v(b_diff)

* sweep one step past the band at each end
* A measure at the sweep's last point can fall outside it by rounding and fail.
.ac lin 5 3.04g 3.36g

* read the impedance at each frequency
.meas ac re_a_low find vr(a_diff) at=3.12g
.meas ac im_a_low find vi(a_diff) at=3.12g
.meas ac re_a find vr(a_diff) at=3.2g
.meas ac im_a find vi(a_diff) at=3.2g
.meas ac re_a_high find vr(a_diff) at=3.28g
.meas ac im_a_high find vi(a_diff) at=3.28g
.meas ac re_b_low find vr(b_diff) at=3.12g
.meas ac im_b_low find vi(b_diff) at=3.12g
.meas ac re_b find vr(b_diff) at=3.2g
.meas ac im_b find vi(b_diff) at=3.2g
.meas ac re_b_high find vr(b_diff) at=3.28g
.meas ac im_b_high find vi(b_diff) at=3.28g

* report Q as Im/Re
.meas ac q_a param='im_a / re_a'
.meas ac q_b param='im_b / re_b'
.meas ac q_a_3120mhz param='im_a_low / re_a_low'
.meas ac q_b_3120mhz param='im_b_low / re_b_low'
.meas ac q_a_3280mhz param='im_a_high / re_a_high'
.meas ac q_b_3280mhz param='im_b_high / re_b_high'

.end
