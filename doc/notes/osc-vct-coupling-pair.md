# Choice of Vct, gate coupling and pair size

Vct was chosen from power first. Each core draws about π²·Vct/(2·n²·Rp) in inverse class-D, about 43 mA per volt for both cores, so Vct = 0.2 V budgets 8.6 mA and 15.5 mW from 1.8 V. Because the taps swing as a sine about Vct rather than as half sines (see the note on the taps' common mode), the cores draw less than that.

The regulator's reference is the bias block's 20 uA in a 10 kohm res_high_po, so Vct is 0.20 V at tt and moves with the beta multiplier's current and the resistor's corner (measured 0.24 V at ss and 0.18 V at ff in band 0 and 15 dev runs).

The pair's gates cannot take their bias from the taps, because a pair at Vgs = Vct has no gain to start. They are AC-coupled to the opposite taps through 4 pF (4.6 pF on core B), about five times the pair's gate capacitance, and biased through 19 kohm from vg, which is filtered by 100 kohm and 2 pF. vg is a diode of the pair's own channel length at 2 uA/um plus 0.1 V from 5 kohm, which puts it near 0.79 V at tt and tracks the threshold over the corners. A higher bias (0.94 V) leaves both devices in triode at rest and the core does not start; a lower one (0.70 V) starts slowly and swings less.

The pairs are 300 um wide (348 um on core B) with L = 0.15 um. Pairs with L = 0.3 um and 200 um gave a triode share of 0.08 to 0.2 at tt, because a longer channel leaves too little drive at this gate swing. Wider pairs (400 to 1000 um) did not lower the taps' minimum further and cost tank capacitance.

The fixed tank capacitors were lowered to make room for the wider pairs. The bank was first scaled up by about 1.29 and then back down (see Band overlap at ss), so it ends near its earlier size, with fixed MIMs of 0.61 pF and 0.71 pF.
