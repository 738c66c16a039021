# The loop's oscillator against the oscillator bench's curve

The loop runs of the voltage-fed oscillator found its frequency about 0.24% above the oscillator bench's curve at
tt (3.2033 GHz at vtune 0.831 V, band 9, against 3.1955 GHz on the curve). Three parts of that gap were measured
on copies of the bench's static deck (band 9, vtune 0.8305 V, tt, run by hand with the sign-off's `.spiceinit`).

| Run | Frequency | Note |
|---|---|---|
| curve from the vtune ramp | 3.1955 GHz | oscillator bench |
| static, 6.25 ps steps, dividers in reset | 3.1993 to 3.1997 GHz | 35 to 155 ns |
| static, 6.25 ps steps, dividers running | 3.1994 to 3.2001 GHz | 35 to 155 ns |
| static, 3.125 ps steps, dividers in reset | 3.2029 GHz at 10 ns, rising | |
| static, 12.5 ps steps | 3.1866 GHz | |
| loop, pump on hold | 3.2033 GHz | 10 to 60 ns |

The ramp reads 0.12% low against the static runs, because the varactors' gate nodes (10 kohm into about 5.7 pF)
lag a ramp of 40 V/us by tens of millivolts and the rising and falling halves do not cancel when neither has
reached its steady lag. Running dividers move the frequency by 0.01% only. The rest comes from the simulator.
The trapezoidal rule runs an LC tank slow by about (2 pi f h)^2/12, 0.13% at 6.25 ps and 0.5% at 12.5 ps, and the
loop deck, whose detector and divider edges cut its steps below the 6.25 ps limit, runs closer to the tank's own
frequency. The loop bench therefore reads its oscillator's frequency while the pump holds, moves the bench's curve
onto that point (`loop.probe_offset_pct`, +0.240% at tt in `signoff sim signoff/fogel.toml loop --corner tt`), and
gives the model that curve.

With the model on the measured curve, the tt run of the same command settled to a steady -47 ps (lock error
47.4 ps, step error 21%, gain ratio 0.73) while C1 kept falling at 23 mV/us. A steady phase error with a steady
vtune ramp is a type-II loop tracking a frequency ramp, here about +5 MHz/us of the oscillator's own. The static
runs show the same drift after the start (+1.2 MHz over 250 ns at 6.25 ps steps, +7 MHz over 280 ns at 3.125 ps,
+0.7 MHz with Gear integration), and in each the pairs' gate bias falls at about 0.4 MHz per millivolt of
frequency change. The loop deck starts its oscillator from an operating point without oscillation, so the gate
bias and its 2 us filter are still moving when the loop closes, where the product closes its loop about 14 us
after enable. The drift rate also moves with the time step, so part of it is numerical. Changing the gate filter
from 100 to 10 kohm or the varactor bias capacitor from 8 to 0.8 pF left the drift as it was. The drift stays the
open cause of the tt lock row.

## The filter's impedance at vtune

With the third class-D core the loop's oscillator ran 0.64 to 0.77% above the bench's curve (sign-off run of
ee7a3f6), and the cause is the impedance that vtune sees. The oscillator bench holds vtune with an ideal source.
In the loop, vtune is the filter's output, where R3 (1 kohm) and C3 (0.2 pF) with 15 fF of wire are all that
hold it at the carrier's harmonics. The varactors' nonlinear charge drives a current at twice the carrier into
vtune, which then carries about 90 mV peak to peak, and that raises the frequency. Copies of the oscillator
bench's static deck for band 9 at tt (from the sign-off run's `osc/tt/band09_v0.85` folder, run by hand with the
sign-off's `.spiceinit`, 6.25 ps steps) gave:

| vtune | Drive | Frequency |
|---|---|---|
| 0.85 V | ideal source | 3.2128 GHz, steady from 15 to 150 ns |
| 0.85 V | ideal source, 3.125 ps steps | 3.2165 GHz |
| 0.6863 V | ideal source | 3.1777 GHz |
| 0.6863 V mean | source through an ideal 1 kohm into 0.215 pF | 3.1993 GHz, vtune ripple 92 mV peak to peak |
| 0.6863 V | the loop, pump on hold | 3.1999 GHz |

The deck with the filter's R3 and C3 reproduces the loop's frequency within 0.02%, so the oscillator bench's
curve is not the one the loop sees, and the model bench's lock vtune and Kvco are read on the wrong curve. The
oscillator bench must drive vtune through the filter's own output, and the vtune node needs a look as a design
question, because a ripple of that size at twice the carrier also bears on the oscillator's noise and on how the
tuning curve moves with the filter.

Both have now been done in part. The filter holds vtune with C3 at 1.3 pF behind R3 at 200 ohm, and C2 is
0.1 pF, which keeps the model's margin within 0.4 degrees and halves the ripple (44 mVpp, +0.34% against the
ideal source at tt, against 85 mVpp and +0.64% with the old filter). The oscillator bench's rest and ramp runs
drive vtune through the filter, so its curve carries the same shift as the loop. The design note on the shunt
capacitance at vtune gives the runs. The loop bench has not been run with these changes, so
`loop.probe_offset_pct` is not measured yet.
