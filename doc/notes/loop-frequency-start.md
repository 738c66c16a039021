# Loop runs with the voltage-fed oscillator and the servo pump

The first loop runs with the voltage-fed oscillator, the servo pump and the regenerated trim table missed the
20 ps lock rows at tt and ss (`signoff sim signoff/fogel.toml loop --corner tt`, then ss, before the sign-off
run of 2026-12-21).

| Corner | Band, trim | Model lock vtune | Filter at the start (pump, C1, vtune) | Lock error | Step error | Gain ratio |
|---|---|---|---|---|---|---|
| tt | 9, 2 | 0.852 V | 0.830, 0.831, 0.837 V | 52 ps | 52% | 1.89 |
| ss | 13, 2 | 0.806 V | 0.822, 0.820, 0.823 V | 139 ps | 77% | 0.42 |

At tt the transistors undershoot to -115 ps and are still at -46 ps when the 0.8 us run ends, and C1 falls
from 0.837 to 0.811 V through the run without levelling off. At ss they undershoot to -300 ps and end at
-126 ps. In both the loop is pulling vtune below the model's lock point, so the oscillator inside the loop runs
faster than the oscillator bench's tuning curve gives, by about 0.3% at tt (about 40 mV at 222 MHz/V). The
review saw the same 0.3 to 0.45% at ff with the first oscillator, and feeding the bench from the bias block with
its real loads has not closed the gap. A difference left between the two benches is that the oscillator bench
holds its dividers in reset.

The loop deck also starts from the operating point that ngspice's settling transient finds, which ignores the
`.ic` on vtune, the pump node and C1. The filter therefore starts at the pump's idle level (0.83 V at tt) rather
than at the model's lock vtune, and the run carries a frequency error as well as the 0.3 ns phase error. The
model starts from the same node voltages, but with the bench's curve, so it sees neither the offset nor the
acquisition, and the gain-ratio fit has nothing to match.

The next steps are to find the 0.3% (run the oscillator bench with the dividers running, and read the loop's own
oscillator frequency during the held probe run), to start the model from the frequency that the probe run
measures, and to bring the filter to the lock point before the phase step, for example with the pump's preset.

Both steps are now in the bench (see Settled start of the transistor loop run). The filter starts from
pinned voltages, and vtune is moved until the held oscillator runs within 0.02% of N times the reference.
