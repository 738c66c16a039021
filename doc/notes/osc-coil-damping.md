# Coil damping resistors dropped

coil_a and coil_b had 150 ohm across each outer segment, described as eddy loss that killed a 58 GHz ring between the leakage inductance and the pair's capacitance. No physical loss of a coil of this size is that large at tens of GHz (skin effect alone gives a Q of about 25 at 58 GHz for the outer segment), and the ring they damped is the series resonance that shields the tank from the pair's capacitance. They were removed, and the outer segments' series resistance was raised by 5% (0.211 to 0.222 ohm, 0.182 to 0.191 ohm) to keep Q = 11 at 3.2 GHz.

With the voltage-fed core, dev runs without them at tt (band 8), ss (band 0, vtune 0.4 V) and ff (band 15, vtune 1.3 V) run at the tank's frequency with no ring.
