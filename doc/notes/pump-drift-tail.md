# Pump tails between pulses

## Failure

With the replica servo in place, the first `pump` bench (two lead cycles and one settling cycle) still found 10 to 19 ps of static offset at tt, a charge gain of 0.77 to 0.84 for 0.1 ns errors, and a vtune ripple whose reference spur was -42.7 dBc at tt. Between pulses out carried a current that decayed as 1/t, from -8 uA 2 ns after the pulse to -1.7 uA at the end of the cycle (tt, vtune 0.85 V, code 7, the filter as the load). It came from the cascode source nodes on the out side. When a steering switch opens, its cascode keeps conducting in weak inversion while its source node drifts (uco fell from 1.54 to 1.32 V, dco rose from 0.21 to 0.40 V), and that current I = C n Ut / t flows into out for the rest of the cycle. The DN side's coefficient was the larger by about 0.46 pF, so out lost 24 fC between pulses and the next pulse made it up. It makes a sawtooth on vtune, which is why the spur was high. Part of the low gain was the bench's own settling, as the note on the pump bench's settling describes.

## Fix

A 0.46 pF MIM on uco gives both tails the same coefficient, so they cancel at every time in the cycle. Because the two tails share the same 1/t shape, which comes from weak inversion and not from any edge, the cancellation holds where the edges move. The extra charge on uco is refilled at each UP pulse partly from the current that the dump switch is still passing, which added about 21 fC to every UP pulse at tt. The pull-down of the out switch's gate (mua8) went from W 12 to W 2 so that the out switch turns on later and the refill comes from the UP pulse itself.

## Results

With a 16-cycle transient at tt, vtune 0.85 V, code 7 and zero phase error (`tran` with a 50 ps largest step and reltol 1e-4), the current into the filter 2, 4, 6 and 9.9 ns after the pulse was:

| Version | 2 ns | 4 ns | 6 ns | 9.9 ns | Net charge, cycle 16 |
|---|---|---|---|---|---|
| servo only | -8.11 uA | -4.34 uA | -2.75 uA | -1.69 uA | -3.8 fC |
| 0.46 pF on uco | +1.65 uA | -0.20 uA | +0.57 uA | +0.37 uA | +16.9 fC |
| 0.46 pF on uco, mua8 W 2 | -1.27 uA | -1.64 uA | +0.07 uA | +0.02 uA | +2.0 fC |

With the tails matched, the spur at tt went from -42.7 to -66.4 dBc in the same bench. The corner figures are in the note on the static offset at the ends of the vtune window.
