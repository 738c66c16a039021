# Kvco falls above 5 MHz

Each varactor hung behind a 1.25 pF MIM from the tank and took its DC bias through 10 kohm. At DC vtune appears in full across the varactor. Above the corner of 10 kohm and the MIM plus the varactor (16 to 33 ns, so 5 to 10 MHz), the varactor gate follows vtune through the capacitive divider and only 0.75 of vtune reaches the varactor. The loop crosses over near 2.65 MHz, so this lag cost several degrees of phase margin that the loop model did not see.

The coupling MIMs are now 17 times the varactor maximum (5.4 pF on core A, 6.3 pF on core B), so at least 0.94 of vtune reaches the varactor at any frequency. The varactors were shrunk from vm=145 and 168 to vm=104 and 121 to keep Kvco near 120 MHz/V in band 8 at tt, and the fixed tank capacitors were raised to put the bands back. A larger time constant was rejected because it leaves the step inside the bench's static Kvco and moves it into the loop's low frequencies.

The bench reports kvco_hf_ratio, the Kvco at 10 MHz (10 mV sine on vtune) over the static Kvco from two runs 50 mV either side of v_centre, in the band nearest 3.2 GHz. It reads 0.968 at tt, 1.003 at ss and 0.959 at ff, with at most 2.5 degrees of lag.

Two measurement traps were met on the way. A fit over half a period of the sine cannot tell the cosine term from a linear drift, and it read 0.987 with the lag changing sign, so the fit covers one whole period. With the sine starting 8 ns after the kick, ss read 1.064 because the frequency still moved by 0.8 MHz between 8 and 12 ns, so the sine now starts at 12 ns.

## vtune capacitance

The smaller varactors lowered the capacitance at vtune by the AC run from 1.26 pF to 1.10 pF in band 8 at tt. Because the varactor bias now comes from the centre taps, the AC run keeps the core enabled and reads the rest point, where the centre taps sit about 0.1 V above their oscillating level. The bench also fits the vtune charge in the 10 MHz run, which gives the capacitance while oscillating (cvtune_osc_ff, 0.92 pF at tt, 0.83 pF at ss and 1.02 pF at ff). Fit the charge rather than the current: the varactors' RF current is 2000 times the 10 MHz current and leaks into a current fit over a short window (a current fit read 0.45 pF).
