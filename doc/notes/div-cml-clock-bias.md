# CML divider tail in triode

The first CML divider re-biased its AC-coupled clock at 1.0 V. At tt the clock pair then left only 0.1 V across the tail mirror, which fell into triode and gave 0.40 mA instead of 0.66 mA a latch, and the divider did not toggle at 4 GHz (dev deck `build/dev/div/dcml.sp`, tt).

The clock common mode is now 1.23 V from a res_high_po divider on vdda. In the final divider the tail node sits at 0.30 V at tt with 0.49 mA a latch, and the mirror's diode at 0.83 V. Note that the kit's nfet at L 0.5 um needs about 0.83 V of gate voltage at 10 uA/um, so the clock common mode cannot be taken much lower.
