# Supply spur from the varactor bias

The first full run of the voltage-fed oscillator read a supply spur of -24.6 dBc at tt (band 9), against -48 dBc before the rework. DC runs with 10 mV more on each supply showed where it came from: the oscillator's own supply moved the frequency by -1.6 MHz, and the varactor bias vba by +7 mV, while Vct moved by only 0.4 mV. The varactor bias current came from a PMOS mirror fed by an NMOS copy of the pair's threshold replica, with L = 0.15 um. The PMOS diode's gate follows vdda, so the short NMOS copy saw its drain move with the supply, and its drain-induced change of current went straight into the 34 kohm bias resistor.

A cascode on that copy cut the shift to 1.35 mV, but it starved the copy at ff, where vba fell to 0.51 V above the tap and would have moved v_centre near the bottom of the window. The varactor bias currents now come from two more outputs of the regulator's own mirror (L = 1 um on both sides, 20 uA each), and the core's resistors were set to 49 kohm to put vba about 0.95 V above the tap at tt.

The next run still read -27.6 dBc at tt. A ripple run that saved the bias nodes showed the rest: at 5 MHz the regulator's reference carried 0.72 mV, the centre taps 1.0 mV, the pair's gate bias 0.76 mV and the varactor bias 1.27 mV, all from the bias block's current, which carries the supply ripple. The reference and the gate bias now pass through 100 kohm and 2 pF (0.8 MHz), and the varactor bias resistors carry 8 pF instead of 4 pF (0.4 MHz). The same ripple run at tt then read -37.9 dBc. The stretch row asks for -50 dBc. A bias current with better supply rejection, or slower filters, would be needed, and slower filters lengthen the settling after enable (0.2 us for Vct and 0.4 us for the varactor bias now, against 16 reference cycles before the search starts).
