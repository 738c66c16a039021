# Coil damping and series resistance

coil_a and coil_b had 150 ohm across each outer segment, described as eddy loss that killed a 58 GHz ring between the leakage inductance and the pair's capacitance. No physical loss of a coil of this size is that large at tens of GHz (skin effect alone gives a Q of about 25 at 58 GHz for the outer segment), and the ring they damped is the series resonance that shields the tank from the pair's capacitance. They were removed, and the outer segments' series resistance was raised by 5% (0.211 to 0.222 ohm, 0.182 to 0.191 ohm), which was meant to keep Q = 11 at 3.2 GHz. That step was a hand estimate, and it left Q near 12.2 (below).

With the voltage-fed core, dev runs without them at tt (band 8), ss (band 0, vtune 0.4 V) and ff (band 15, vtune 1.3 V) run at the tank's frequency with no ring.

## Series resistance from the coil Q bench

A coil's Q is Im/Re of its differential impedance at the carrier with the centre tap grounded. The `coil_q` bench drives 1 A of AC current between each coil's outer ends, grounds the centre tap and leaves the inner taps on their own capacitance. The own rows coil_a_q and coil_b_q hold `coil_q.q_a` and `coil_q.q_b` at 3.2 GHz between 10.8 and 11.2.

With the resistors of the hand estimate, the bench read Q of about 12.2 at 3.2 GHz, so the tank's parallel resistance was about 10% high. That flatters the oscillator's power, jitter, supply spur and switching class. Each coil's four series resistors were scaled by one factor, so the loss stays spread between the outer and inner segments as before:

| Resistor | coil_a before | coil_a now | coil_b before | coil_b now |
|---|---|---|---|---|
| outer segment (rop, ron) | 0.222 ohm | 0.2451 ohm | 0.191 ohm | 0.2116 ohm |
| inner segment (rip, rin) | 1.409 ohm | 1.556 ohm | 1.212 ohm | 1.343 ohm |
| factor | | 1.104 | | 1.108 |

The bench's Q before and after:

| Frequency | coil_a before | coil_a now | coil_b before | coil_b now |
|---|---|---|---|---|
| 3.12 GHz | 11.852 | 10.732 | 11.891 | 10.731 |
| 3.2 GHz | 12.147 | 10.999 | 12.189 | 11.000 |
| 3.28 GHz | 12.441 | 11.266 | 12.487 | 11.269 |

Both columns come from `signoff sim signoff/fogel.toml coil_q --corner tt`, then ss and ff, on commit b0627c7 (before, which adds the bench) and commit cd5011b (now, which scales the resistors). The coils are ideal elements, so the three corners print the same figures. Scale the resistors again whenever you change a coil's inductance or capacitance, and read the factor from this bench.

## Oscillator at tt with the new coils

The oscillator bench ran once at tt on commit cd5011b (`FOGEL_JOBS=2 signoff sim signoff/fogel.toml osc --corner tt`, 21 CPU minutes). The column before is the tt column of the sign-off run of 44787f9 (`.ci/run`), whose cells and oscillator bench are those of cd5011b apart from the coils' resistors.

| Row or figure | Limit | Before (44787f9) | Now (cd5011b) |
|---|---|---|---|
| range_low (osc.fmin_ghz) | at most 3.12 GHz | 2.917 | 2.911 |
| range_high (osc.fmax_ghz) | at least 3.28 GHz | 3.476 | 3.471 |
| band_overlap (osc.overlap_codes) | at least 1 code | 2.24 | 2.26 |
| device_stress (osc.vpeak_v) | at most 1.95 V | 1.871 | 1.864 |
| switching_class (osc.triode_share_min) | at least 0.35 | 0.401 | 0.399 |
| series_resonance_taps (osc.tap_swing_ratio) | at most 0.9 | 0.766 | 0.766 |
| mode_errors (osc.mode_errors) | at most 0 bands | 0 | 0 |
| osc.kvco_mhz_v, band 9 at its v_centre | figure only | 200 | 202.5 |
| supply_spur (stretch) | at most -50 dBc | -39.3 | -41.4 |
| core_phase (stretch) | at most 10 deg | 0.70 | 0.70 |
| osc.core_power_mw, band 9 at 0.85 V | figure only | not in that run's record | 15.39 |

Every oscillator row still holds at tt. The bands moved down by 0.15 to 0.2% (band 9's static run at 0.85 V reads 3.2174 GHz), and the switching share lost 0.002. The supply spur is still a miss of this stretch row, 2 dB better than before, and no cause of that change was isolated. The tap buffers drew 1.085 mW each. The power row of the locked loop comes from the loop bench, which was not run.

The oscillator bench was not run at ss or ff, and the model, pump and loop benches, the trim table (`make trim-table`) and the crossings (`make crossings`) were not run with the new coils. The switching class held at ff hot with 0.001 to spare before, so the crossings are the first runs to repeat.
