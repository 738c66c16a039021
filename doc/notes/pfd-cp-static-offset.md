# Static phase offset of the detector and pump

In lock the pfd asserts up and dn together for its reset time on every reference edge, and the pump must then deliver no net charge. Any difference between the charge of the two pulses, or between the two DC currents during the overlap, becomes a static phase offset equal to that charge divided by Icp. You measure it with benches/dev/pfd_cp_gain.py, which drives the transistor pfd from 50 ohm sources into the transistor cp and lpf with out held at vtune by a source. The bench sweeps the phase error, integrates the current into out over one reference cycle in the steady state, and prints the error at which the net charge crosses zero and the gain (net charge over error times Icp) at each error.

## Failure

With the first pfd and cp, the net charge at zero error was +21.5 fC at tt, code 8 and vtune 0.85 V, an offset of -31 ps (div leads), and the gain was 0.63 at -0.1 ns and 1.22 at +0.1 ns. The detector was not the cause. Its up and dn pins carried pulses of equal width (398 ps at mid-rail), and the excess hardly changed when the overlap was cut to 262 ps (27 fC). It came from the UP steering pair. Between pulses the out cascode's source node (uco) drains about 0.3 V into out through the cascode (1.22 V against 1.52 V on, at tt), and it is refilled at the next pulse while the dump switch is still conducting. The excess followed the timing of the dump switch's turn-off edge much more closely than the widths of the gate pulses at mid-rail. It also moved with the corner, 27 fC at tt against 10 fC at ff with the 80 um lvt switches.

## Fix

The pair was changed in three places.

| Change | Effect |
|---|---|
| UP switches msuo and msud from 80 um, L 0.35 pfet_01v8_lvt to 40 um, L 0.15 pfet_01v8 (replica switches to match) | A fifth of the gate area, for a drop of 70 mV instead of 46 mV (ss, vtune 1.3 V). The excess became nearly equal at tt and ff (27 and 31 fC). |
| Pull-up of the gu_d driver (mub7) from 24 um to 4 um | The dump switch opens later, which cancels the excess (-3.3 fC at tt, +2.2 fC at ff, vtune 0.85 V). |
| Detector reset taken from the flip-flop outputs instead of the pins | The overlap falls from 431 to 270 ps at tt, which scales down the up/dn mismatch term. |

Note that the mub7 size is a calibration of one edge against another. If you resize the UP switches, their drivers or the out cascodes, rerun the bench at tt and ff and set mub7 again.

## Results

From benches/dev/pfd_cp_gain.py at code 8, with a 10 ps largest time step. The offset is the error in ps at which the net charge crosses zero. The gain columns are at the phase error given in ns.

| Corner | vtune (V) | Icp (uA) | Offset (ps) | -1.0 | -0.5 | -0.2 | -0.1 | +0.1 | +0.2 | +0.5 | +1.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.40 | 764.4 | -1.2 | 0.957 | 0.943 | 0.968 | 1.016 | 1.146 | 1.097 | 1.046 | 1.033 |
| tt | 0.85 | 760.7 | 2.3 | 0.950 | 0.941 | 0.980 | 1.036 | 1.070 | 1.049 | 1.016 | 1.009 |
| tt | 1.30 | 752.4 | 9.2 | 0.974 | 0.974 | 1.038 | 1.131 | 0.977 | 0.992 | 0.984 | 0.987 |
| ss | 0.40 | 616.7 | 4.2 | 0.994 | 0.994 | 1.044 | 1.109 | 1.053 | 1.057 | 1.024 | 1.016 |
| ss | 0.85 | 614.2 | 15.5 | 0.966 | 0.977 | 1.071 | 1.188 | 0.863 | 0.947 | 0.965 | 0.976 |
| ss | 1.30 | 604.0 | 49.7 | 1.026 | 1.078 | 1.291 | 1.593 | 0.534 | 0.772 | 0.893 | 0.936 |
| ff | 0.40 | 966.4 | -3.5 | 0.955 | 0.935 | 0.945 | 0.952 | 1.176 | 1.108 | 1.052 | 1.037 |
| ff | 0.85 | 961.6 | -2.3 | 0.953 | 0.938 | 0.954 | 0.974 | 1.145 | 1.085 | 1.034 | 1.019 |
| ff | 1.30 | 953.0 | -0.1 | 0.967 | 0.956 | 0.978 | 1.008 | 1.095 | 1.052 | 1.014 | 1.003 |

Note that a static offset of 5 ps alone moves the gain at 0.1 ns by 5%. Apart from that, the gain for an UP pulse extended by 0.1 ns is about 1.1 at tt and ff, probably because the late-opening dump switch trims short UP pulses more than long ones.

## Open

The offset is within 5 ps at ff and at tt up to 0.85 V, but it is 9.2 ps at tt and 1.3 V, and 15.5 and 49.7 ps at ss and 0.85 and 1.3 V. The gain at 0.1 ns is outside 10% at tt and 0.4 V, at ff below 1.3 V and at ss above 0.4 V.

The offset rises with vtune, because the UP current falls as out rises while DN stays nearly flat (at code 8, UP 773 to 741 uA and DN 756 to 764 uA from 0.4 to 1.3 V at tt, UP 620 to 584 uA and DN 613 to 624 uA at ss). The UP source runs with about 0.2 V across it at ss, near the edge of saturation, so the out cascode alone cannot hold its current. At ss and 1.3 V the overlap also costs more charge than the DC mismatch predicts (-32 fC measured against -15 fC). Between pulses, both cascode source nodes keep moving and carry current to and from out (at ss and 1.3 V, uco falls from 1.45 V to out and dco rises from 0.16 to 0.45 V), so out sees about -100 fC between pulses against +66 fC during them in every cycle. The balance of these tails changes with vtune and corner, which is why the mub7 calibration holds at tt and ff but not at ss. A longer UP cascode (L 1) lowered the DC mismatch at ss only from 6.5% to 5.0%. A servo that nulls the current into dump by trimming the DN mirror would match the two currents at the present vtune, but it must keep working below 0.55 V, where the NMOS pair of the dump amplifier gives out.
