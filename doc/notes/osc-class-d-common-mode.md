# Oscillator taps do not rest at ground

The core was rebuilt to be voltage-fed: the regulator holds both centre taps at Vct = 0.2 V, and NMOS pairs on the inner taps have their gates AC-coupled to the opposite taps and biased about 0.1 V above a threshold replica. The aim was inverse class-D operation, where each inner tap rests at ground for half the cycle and rises as a half sine to about π·Vct. In every run the taps instead swing as a sine about Vct, from about 0.06 to 0.36 V at tt, and never rest at ground.

## What was seen

Dev runs at tt in band 8, from rest, 16 to 24 ns long:

| Change | Tap range (V) | Tap common mode |
|---|---|---|
| pairs W=200 L=0.3, gate bias 0.74 to 0.94 V | 0.13 to 0.28 at best | within 10 mV of Vct |
| pairs W=300 L=0.15, gates on the opposite outer ends | 0.06 to 0.36 | within 10 mV |
| pairs W=1000 L=0.15, 8 pF coupling | 0.07 to 0.37 | within 10 mV |
| Vct 0.25 V | 0.08 to 0.42 | within 10 mV |
| tap decoupling cut from 10 pF to 50 fF | 0.06 to 0.36 | centre tap moves 15 mV |
| 1 to 3.5 pF from each tap to ground, to tune the common mode near 2 f0 | 0.07 to 0.34 | within 5 mV |
| fixed tank capacitance split into single-ended halves | 0.05 to 0.36 | within 5 mV |
| a 5 pC kick instead of 250 fC | same limit cycle | |

The differential swing at the taps stays below about 1.5·Vct. A half sine of π·Vct would need the taps' common mode to carry a large second harmonic. An AC run about the operating point gives a common-mode impedance at the taps of 7 ohm at 1 GHz and 2 ohm at 6 GHz. The pair holds it there itself: its gates are coupled to the taps, so the common mode reaches both gates and the pair draws more current as the common mode rises, like a diode. The inner segments' common-mode inductance (about 126 pH, 5 ohm at 6.4 GHz) adds to this. The large kick settles to the same amplitude, so no second, switching state was found.

## Consequence

The bench prints `osc.tap_low_v`, the lowest tap voltage over every run, next to `osc.triode_share_min`. The triode share counts the time in which a drain is within 0.1 V of its source. With the taps' sine dipping to 0.04 to 0.07 V this is 0.34 of the worst cycle at tt, 0.27 at ss and 0.34 at ff (mode 0, band 0), against the row's 0.35. That figure could be met without the inverse class-D waveform, so it should be read together with `tap_low_v` (0.046, 0.069 and 0.036 V).

## Not tried

Cross-coupled inverters on the inner taps from a low regulated supply (the other way that fits the technique) would force the taps' common mode to half that supply, and were not built. A common-mode resonance built into the coil model itself was not tried either, because the coil models are fixed by the tank's Q and tap ratio.
