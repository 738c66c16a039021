# Filter voltages at the start of the model

The loop bench starts its time-stepped model from the pump node, C1 and vtune of the transistor run at the
starting edge. The first runs with the settled start took one sample of each. At ss the sample of vtune read
0.862 V while C1 stood at 0.823 V and the held probe had found a mean vtune of 0.831 V. Vtune carries
about 50 mV of the tank's ripple through the varactors, so a single sample can land anywhere in that
ripple, which is 5 to 10 MHz of the model's start frequency.

The bench now averages each of the four nodes over eight oscillator cycles before the starting edge, all of
them after the hold release, and the probe's held vtune and the drift windows use time-weighted means too.
Run again on the waves of the first runs (`signoff sim signoff/fogel.toml loop --corner X` before the
change), the comparison moved as follows.

| Corner | Vtune read at the start | Step error | Gain ratio |
|---|---|---|---|
| tt, one sample | 0.7007 V | 23.4% | 0.903 |
| tt, averaged | 0.6773 V | 21.3% | 0.927 |
| ss, one sample | 0.8624 V | 23.2% | 0.891 |
| ss, averaged | 0.8295 V | 20.4% | 0.921 |
| ff, one sample | 0.7482 V | 27.2% | 0.750 |
| ff, averaged | 0.7734 V | 29.7% | 0.729 |
