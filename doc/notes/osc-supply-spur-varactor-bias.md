# Supply spur from the varactor bias

The first full run of the voltage-fed oscillator read a supply spur of -24.6 dBc at tt (band 9), against -48 dBc before the rework. DC runs with 10 mV more on each supply showed where it came from: the oscillator's own supply moved the frequency by -1.6 MHz, and the varactor bias vba by +7 mV, while Vct moved by only 0.4 mV. The varactor bias current came from a PMOS mirror fed by an NMOS copy of the pair's threshold replica, with L = 0.15 um. The PMOS diode's gate follows vdda, so the short NMOS copy saw its drain move with the supply, and its drain-induced change of current went straight into the 34 kohm bias resistor.

A cascode on that copy cut the shift to 1.35 mV, but it starved the copy at ff, where vba fell to 0.51 V above the tap and would have moved v_centre near the bottom of the window. The varactor bias currents now come from two more outputs of the regulator's own mirror (L = 1 um on both sides, 20 uA each), and the core's resistors were set to 49 kohm to put vba about 0.95 V above the tap at tt.
