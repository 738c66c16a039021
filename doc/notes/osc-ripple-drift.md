# Varactor bias drift after start-up

The first supply-ripple measurement took the output spectrum over one 200 ns ripple period starting 12 ns after the kick and gave -25 dBc at tt. The oscillator was still drifting, and that drift leaked into the 5 MHz bins. A joint fit of the ripple terms and a quadratic to the phase of the output's rising crossings then read -38 dBc with a 30 ns start.

The same drift made every band frequency, measured 8 to 14 ns after the kick, read high. A 60 ns run of band 8 at tt (build/dev/osc2/long) showed that the error was larger than the 0.2% first estimated. The varactor bias vb came from a 180 kohm and 320 kohm divider of vdda with 10 pF. When the oscillation starts, the tank's common mode drops by about 0.1 V, the coupling MIMs carry that step onto the varactor gates, and their 10 kohm resistors push the charge into vb. vb fell by 40 mV and recovers with a time constant near 2 us, so the frequency was still moving at 60 ns.

The bias of each core is now 0.3 V above its own centre tap (20 uA from the core's PMOS mirror into 15 kohm, with 4 pF across the resistor). The common-mode step then moves the bias with it, and no charge has to bleed away. The frequency of band 8 now settles within 6 ns of the kick and moves less than 0.01% from 10 to 60 ns. The bench window is 8 to 12 ns from rest and the ripple fit starts at 12 ns. The supply spur now reads -48 dBc at tt (band 8), -63 dBc at ss and -45 dBc at ff. Note that v_centre now tracks the centre tap (the pair's VGS) rather than vdda.
