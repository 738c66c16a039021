# Tuning curves from a vtune ramp

Each band starts from rest at vtune 0.35 V, and after 11 ns vtune ramps to 1.35 V in 25 ns and back in 25 ns. The frequency of every cycle of core A is read against the mean vtune of that cycle, a quadratic is fitted within 60 mV of each of the ten points from 0.4 to 1.3 V, on the rising and the falling ramp apart, and the two are averaged. The ramp lags the static curve by up to 2 MHz on each side, because 5% of a vtune step reaches the varactors' gates through their coupling capacitors and bleeds away through 10 kohm, and the average cancels that lag to first order.

The bench checks the ramp against three static runs (0.4, 0.85 and 1.3 V) in the band nearest 3.2 GHz and prints the largest difference as `osc.ramp_static_error_pct`. It read 0.15% at tt, 0.08% at ss and 0.28% at ff. Kvco at each point is the fitted slope there, and v_centre is where the curve crosses the middle of the band's edges.
