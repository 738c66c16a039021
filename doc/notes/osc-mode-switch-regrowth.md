# Mode 0 regrows slowly after the switch

With the voltage-fed core, the first mode-check runs switched from mode 1 to mode 0 at 6 ns and measured from 14 to 20 ns. Band 2 at tt read 3.095 GHz against 2.926 GHz from rest, band 1 read 0.35% high, and every mode 0 band showed no deep-triode time in that window. The in-phase oscillation dies within 2 ns of the switch, and the anti-phase one then grows from almost nothing: in band 2 the core swing was 2 mV at 10 ns, 89 mV at 16 ns and 0.23 V at 18 to 20 ns, so the window held a growing oscillation and the tap buffer's output crossings were not yet clean.

The switch now happens at 4 ns, once the first mode has reached its full swing, and the window runs from 20 to 26 ns.
