# CML divider balanced at the hot crossing

At ff_hot_low (ff, 125 C, 1.71 V, low R and C) the divider bench failed at the lower end of its search. `signoff sim benches/crossings.toml divider --corner ff_hot_low` on commit 95b8394 printed "the chain does not divide by 32 at the lower limit of 2.5 GHz". The CML stage started from its balanced operating point, as the bench intends (see the design note on the balanced start), but the difference between its outputs grew by only e^0.5 a nanosecond from the simulator's 0.1 uV. It reached 0.2 V after 28.7 ns, well after the 13.8 ns at which the bench starts to measure, and from then on the chain divided correctly. The oscillator runs from 2.9 to 3.6 GHz at that crossing, so the loop could not lock there.

## Cause

The latch's loop gain with its tail shared between the track and hold pairs had fallen to 1.00. This is the state of each latch while the clock is near its crossing, and at 1.00 the latch does not regenerate there. The figures below come from development decks under `build/dev/div/` (not committed), which run the stage alone from the headers that signoff writes for each corner, with the clock held at DC for the loop gains and with the bench's source at 2.5 GHz for the clock and the start. The loop gain is gm / (1/R + gds) of a hold device, R being the load as the operating point gives it.

| Figure | tt | ff_hot_low |
|---|---|---|
| Load resistance | 1110 ohm | 1005 ohm |
| Tail current of a latch | 485 uA | 451 uA |
| Swing, tail current times load | 0.539 V | 0.453 V |
| gm/ID of a hold device, tail shared | 11.2 | 10.2 |
| Loop gain, tail shared | 1.27 | 1.00 |
| Loop gain, whole tail in the hold pair | 1.90 | 1.54 |
| Clock common mode at the clock pair | 1.233 V | 1.172 V |
| Clock swing at the clock pair, 2.5 GHz | 0.170 V peak | 0.150 V peak |
| Clock pair's Vov with the tail shared | 0.162 V | 0.187 V |
| Tail node and the mirror's Vdsat | 0.299 and 0.175 V | 0.309 and 0.222 V |
| Outputs 0.2 V apart, 2.5 GHz, kick of 0.55 fC at 0.5 ns | 0.9 ns | 16.6 ns |

Three terms lower the loop gain at this crossing, and each is small. The low resistor corner takes 14.5% off the load (949 ohm at tt_rc_low), of which the heat gives back 6%. The tail mirror copies 22.5 times its 20 uA input instead of 24.3 times at tt. The pairs' gm/ID is 9% lower than at tt. The loop gain with the tail shared goes as gm/ID times the swing, so together they take it from 1.27 to 1.00. tt_rc_low, which has the low R without the heat, has 1.11 and reached 0.2 V in 2.1 ns after the same kick.

The clock bias is not the cause. The tail node stays 87 mV above the mirror's Vdsat, and the clock common mode follows vdda as designed. The clock does spend more of each cycle near its crossing at ff_hot_low, because it arrives with 0.150 V peak and the clock pair needs about 0.26 V of differential clock (the square-law 1.41 Vov, 0.23 V at tt) to steer the whole tail. This makes the shared state matter more, but it does not make the latch weaker. The old stage was at the edge of starting. With the same kick, a source with 0.5 V of drive instead of 0.4 V (sharper clock edges, 0.152 V peak) brought its outputs 0.2 V apart in 3.0 ns, and 16 uA of bias (lower Vov, faster steering) in 2.7 ns.

## Fix

The loop gain with the tail shared was raised in the latch itself, so the supply current and the input capacitance stay as they were.

| Device | Before | After | Reason |
|---|---|---|---|
| Hold pairs (xhm_p, xhm_n, xhs_p, xhs_n) | 6 um | 8 um | 25% less current density, gm/ID 10.2 to 11.2 with the tail shared at ff_hot_low |
| Loads (xrm_p, xrm_n, xrs_p, xrs_n), res_high_po w 2 um | l 5.6 um | l 6.2 um | 1110 to 1207 ohm at tt, 1005 to 1093 ohm at ff_hot_low |

Other variants were run with the same decks at ff_hot_low. Their loop gain with the tail shared and the time to 0.2 V after the kick were:

| Variant | Loop gain, tail shared | Outputs 0.2 V apart |
|---|---|---|
| Before | 1.00 | 16.6 ns |
| Loads at l 7.2 um | 1.19 | 2.8 ns |
| Hold pairs at 8 um | 1.09 | 1.3 ns |
| Hold pairs at 10 um | 1.12 | 1.2 ns |
| Hold pairs at 8 um, loads at l 6.2 um (taken) | 1.17 | 1.2 ns |

The longer load alone needs a swing of 0.79 V at ss_hot_hv and still starts more slowly. The taken variant keeps the swing within 0.06 V of the old design at every point (0.59 V at tt), with the loop gain lowest at ff_hot_low.

| Corner | Loop gain before | Loop gain after | Swing after |
|---|---|---|---|
| tt | 1.27 | 1.57 | 0.586 V |
| ss | 1.25 | 1.58 | 0.654 V |
| ff | 1.25 | 1.62 | 0.504 V |
| sf | 1.25 | 1.54 | 0.568 V |
| fs | 1.29 | 1.60 | 0.600 V |
| ss_cold | 1.54 | 1.90 | 0.651 V |
| ff_hot_low | 1.00 | 1.17 | 0.493 V |
| tt_rc_high | 1.42 | 1.74 | 0.665 V |
| tt_rc_low | 1.11 | 1.38 | 0.501 V |
| tt_hv | 1.28 | 1.58 | 0.596 V |
| ss_hot_hv | 1.29 | 1.64 | 0.698 V |

The stage draws 1.038 mA at tt before and after, its 20 uA bias input included (operating point, development deck). Its input capacitance at 3.2 GHz, one side driven against the other, goes from 19.83 to 19.76 fF at tt and from 19.25 to 19.20 fF at ff_hot_low, so the oscillator's bands and the trim table keep their load. At 2.5 GHz and ff_hot_low the outputs are now 0.2 V apart 1.2 ns after the start with the kick, and 1.3 ns with 16 uA of bias.

## Results

Each point was run by `FOGEL_JOBS=1 signoff sim CONFIG divider --corner CORNER --out build/signoff/div_CORNER`, on commit 95b8394 before the change and on commit 22f5c0a after it. CONFIG is `benches/crossings.toml`, which holds the divider bench and includes the sign-off corners, and `benches/netlists.toml` for sf and fs, which includes both the crossings and the skewed corners. The sign-off configuration and `benches/process_corners.toml` do not hold the divider bench. The start is the time at which the CML stage's outputs first differ by 0.2 V in the bench's 2.5 GHz run. The commit after 22f5c0a changes only the comment above the master latch.

| Corner | Configuration | 2.5 GHz before | Start before | div_fmax_ghz before | 2.5 GHz after | Start after | div_fmax_ghz after |
|---|---|---|---|---|---|---|---|
| tt | crossings | divides | 0.94 ns | 7.914 | divides | 0.67 ns | 7.914 |
| ss | crossings | divides | 1.36 ns | 7.656 | divides | 0.74 ns | 7.656 |
| ff | crossings | divides | 0.92 ns | 7.914 | divides | 0.50 ns | 7.914 |
| sf | netlists | divides | 0.90 ns | 7.914 | divides | 0.67 ns | 7.914 |
| fs | netlists | divides | 0.99 ns | 7.914 | divides | 0.67 ns | 7.914 |
| ss_cold | crossings | divides | 0.69 ns | 5.594 | divides | 0.58 ns | 5.680 |
| ff_hot_low | crossings | fails | 28.70 ns | none | divides | 1.47 ns | 7.914 |
| tt_rc_high | crossings | divides | 0.71 ns | 7.914 | divides | 0.54 ns | 7.914 |
| tt_rc_low | crossings | divides | 3.06 ns | 7.914 | divides | 0.79 ns | 7.914 |
| tt_hv | crossings | divides | 0.91 ns | 7.914 | divides | 0.61 ns | 7.914 |
| ss_hot_hv | crossings | divides | 1.21 ns | 7.914 | divides | 0.70 ns | 7.914 |

With one job the search halves its bracket, so 7.914 GHz is its top step below the 8 GHz ceiling and only a lower bound. At ss and ss_cold the TSPC stages set the highest frequency. In the runs before the change the CML stage still divided by 2 at 7.742 GHz at ss and at 5.680 GHz at ss_cold, where the chain's output failed. The ss_cold figure moved by one step of the search.

The loop bench, the model bench (divider_margin) and the oscillator bench were not run with this change. The loop bench at ff_hot_low is the next run that the design note on the loop's start at the hot crossing needs.
