# Pump charge error after hold or preset is released

Hold and preset first cut the pump currents with a header under the UP source and a footer under the DN source. When they were released, the 1.8 V step on the source of the 1280 um UP device coupled into its 22 pF gate line, which is held only by the diode of the mirror and took over 100 ns to settle. UP and DN were unequal for that time, dump was driven to about 1.2 V, and the charge shared from the switch nodes added about 3 pC to the filter (tt, transient deck with the kit inverters as the PFD drive, preset released at 150 ns).

The fix leaves the sources running while hold or preset is asserted. The pump's input drivers now force both steering switches onto dump, so out is left floating. An earlier form of this fix parked the pump node on dump through a pass gate and opened a second pass gate to out, but the gates added about 1.9 pF on out and were removed. After the first form of the fix, the restart from hold moves C1 by less than 1 mV at tt, and the net charge of 20 locked cycles is -10 fC at tt and -63 fC at ss.

The replica amplifier had an NMOS input pair only and lost dump below about 0.55 V. A PMOS pair in parallel now covers the low end of the window.
