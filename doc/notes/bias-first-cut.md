# Bias current low on the first cut

The first bias cut used 10 um by 2 um PMOS mirrors and a 30 um res_high_po (1.41 um wide) in the beta multiplier. It gave 13.4 uA per output at tt, and the mirror gate sat at 0.50 V, so the PMOS took 1.3 V of gate drive and left little room for an output at 0.9 V with a 1.71 V supply. The long-channel pfet_01v8 threshold is close to 1 V, which the hand estimate had underrated.

The mirrors were widened to 20 um (two fingers) and the resistor shortened to 24 um, since the current goes as the inverse square of the resistance. The output is now 20.14 uA at tt with the gate at 0.53 V. The miss was seen in an operating-point deck of the bias with three diode loads at tt.

## Results after the fix

These figures come from benches/bias.sp, run as dev copies with the corner headers. The seven outputs drive diode-connected NMOS loads sized to sit between about 0.5 and 0.95 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| bias_ib_ua (ib_div) | 20.14 | 21.13 | 20.14 |
| bias_ib_min_ua | 20.10 | 21.07 | 20.11 |
| bias_ib_max_ua | 20.18 | 21.20 | 20.18 |
| lowest load voltage (V) | 0.580 | 0.530 | 0.616 |
| highest load voltage (V) | 0.928 | 0.967 | 0.905 |
| power (uW) | 328 | 327 | 346 |
| bias_start_us, 1 us ramp | 0.866 | 0.859 | 0.844 |
| start after enable (ns) | 16.0 | 21.0 | 12.9 |
| off current with enable low (nA) | 0.13 | 0.19 | 0.10 |

The output current stays within 20.10 to 21.20 uA over the three corners and every load, which is -0.5 to +6% of 20 uA.

Dev variants of the same deck checked the other start-up cases at ss and ff. With a 100 us supply ramp the output reached 18 uA at 82.8 us (ss) and 81.1 us (ff). With a 10 ns ramp it reached 18 uA at 36 ns (ss) and 22 ns (ff). With enable held low through the ramp, the output settled at 0.10 nA (ss) and 0.05 nA (ff), with at most 11 nA while the supply rose.
