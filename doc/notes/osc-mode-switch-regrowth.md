# Mode 0 regrows slowly after the switch

With the voltage-fed core, the first mode-check runs switched from mode 1 to mode 0 at 6 ns and measured from 14 to 20 ns. Band 2 at tt read 3.095 GHz against 2.926 GHz from rest, band 1 read 0.35% high, and every mode 0 band showed no deep-triode time in that window. The in-phase oscillation dies within 2 ns of the switch, and the anti-phase one then grows from almost nothing: in band 2 the core swing was 2 mV at 10 ns, 89 mV at 16 ns and 0.23 V at 18 to 20 ns, so the window held a growing oscillation and the tap buffer's output crossings were not yet clean.

The switch was moved to 4 ns, once the first mode has reached its full swing, and the window to 20 to 26 ns. At ff that was still too early: in band 0 the swing was 6 mV at 16 ns and 0.13 V at 24 ns, and every mode 0 band read 0.4 to 0.5% above its run from rest while its inter-core phase was right (0.4 degrees). The window now runs from 32 to 40 ns. Note that the regrowth from the switch takes about 20 ns at ff, so a mode change in the loop needs that long before a count.
