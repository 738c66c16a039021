# Oscillator rings at 58 GHz on the coil taps

With the full tank capacitance on the outer ends, the first transient at tt showed the outer ends almost still (65 mV) and the inner taps swinging 0.45 to 1.2 V at about 58 GHz. The outer segments of the coil model (63 pH) resonate with the pair's capacitance at the taps, and the quasi-static transistor model gives negative resistance at any frequency, so it sustained this ring instead of the 3.2 GHz tank.

The fix is a 150 ohm resistor across each outer segment in coil_a and coil_b, standing for the eddy and substrate loss of a real coil at tens of GHz. The series resistances were lowered to keep Q = 11 at 3.2 GHz. After the fix the oscillator starts at 3.22 GHz in band 8 (build/dev/osc/dev2.sp, tt).

The resistors were removed when the core became voltage-fed (see Coil damping resistors dropped).
