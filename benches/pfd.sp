PFD lock window and reset pulse

* supply the detector
vddd vddd vss {vdd}
vground vss 0 0

* drive ref and div from 50 ohm sources
* The div edges step through errors of 0, +20 ps, -0.3, +0.3, -0.7 and +0.7 ns (div late is positive), five cycles each.
vref ref_source vss pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref ref_source ref 50
vdiv div_source vss pwl(0 0
+ 2.000n 0 2.100n {vdd} 7.000n {vdd} 7.100n 0
+ 12.000n 0 12.100n {vdd} 17.000n {vdd} 17.100n 0
+ 22.000n 0 22.100n {vdd} 27.000n {vdd} 27.100n 0
+ 32.000n 0 32.100n {vdd} 37.000n {vdd} 37.100n 0
+ 42.000n 0 42.100n {vdd} 47.000n {vdd} 47.100n 0
+ 52.020n 0 52.120n {vdd} 57.020n {vdd} 57.120n 0
+ 62.020n 0 62.120n {vdd} 67.020n {vdd} 67.120n 0
+ 72.020n 0 72.120n {vdd} 77.020n {vdd} 77.120n 0
+ 82.020n 0 82.120n {vdd} 87.020n {vdd} 87.120n 0
+ 92.020n 0 92.120n {vdd} 97.020n {vdd} 97.120n 0
+ 101.700n 0 101.800n {vdd} 106.700n {vdd} 106.800n 0
+ 111.700n 0 111.800n {vdd} 116.700n {vdd} 116.800n 0
+ 121.700n 0 121.800n {vdd} 126.700n {vdd} 126.800n 0
+ 131.700n 0 131.800n {vdd} 136.700n {vdd} 136.800n 0
+ 141.700n 0 141.800n {vdd} 146.700n {vdd} 146.800n 0
+ 152.300n 0 152.400n {vdd} 157.300n {vdd} 157.400n 0
+ 162.300n 0 162.400n {vdd} 167.300n {vdd} 167.400n 0
+ 172.300n 0 172.400n {vdd} 177.300n {vdd} 177.400n 0
+ 182.300n 0 182.400n {vdd} 187.300n {vdd} 187.400n 0
+ 192.300n 0 192.400n {vdd} 197.300n {vdd} 197.400n 0
+ 201.300n 0 201.400n {vdd} 206.300n {vdd} 206.400n 0
+ 211.300n 0 211.400n {vdd} 216.300n {vdd} 216.400n 0
+ 221.300n 0 221.400n {vdd} 226.300n {vdd} 226.400n 0
+ 231.300n 0 231.400n {vdd} 236.300n {vdd} 236.400n 0
+ 241.300n 0 241.400n {vdd} 246.300n {vdd} 246.400n 0
+ 252.700n 0 252.800n {vdd} 257.700n {vdd} 257.800n 0
+ 262.700n 0 262.800n {vdd} 267.700n {vdd} 267.800n 0
+ 272.700n 0 272.800n {vdd} 277.700n {vdd} 277.800n 0
+ 282.700n 0 282.800n {vdd} 287.700n {vdd} 287.800n 0
+ 292.700n 0 292.800n {vdd} 297.700n {vdd} 297.800n 0
+ )
rdiv div_source div 50

* load the outputs like the pump switches
xpfd vddd vss ref div up upb dn dnb early pfd
cup up vss 20f
cupb upb vss 20f
cdn dn vss 20f
cdnb dnb vss 20f
cearly early vss 5f

.option method=trap
.tran 5p 302n 0 10p

* measure the overlap at zero error
.meas tran reset_pulse_ps integ par('(v(up) > vdd/2) * (v(dn) > vdd/2) * 1e12') from=31.0n to=41.0n

* measure the error lost at a 20 ps lag
.meas tran dead_zone_ps integ par('(2e-3 - (v(up) - v(dn))/vdd) * 1e12') from=81.0n to=91.0n

* read early at the end of each segment
.meas tran early_lead_0p3 find par('v(early)/vdd') at=150n
.meas tran early_lag_0p3 find par('v(early)/vdd') at=200n
.meas tran early_lead_0p7 find par('v(early)/vdd') at=250n
.meas tran early_lag_0p7 find par('v(early)/vdd') at=300n

.end
