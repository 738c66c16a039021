# Model against transistors at ss and ff

The `loop` bench compares the transistor loop's phase error, one value a reference cycle, with the time-stepped
model started from the same error and the same vtune. In the sign-off run of 2026-12-20 the greatest difference
was 13.5% of the 0.5 ns step at tt, 30.2% at ss and 44.6% at ff, against a limit of 20%.

What the runs show so far:

- At ff the oscillator inside the loop runs about 0.3 to 0.45% faster than the `osc` bench's tuning curve gives
  at the same vtune (3.2224 GHz at 0.967 V against 3.2079 GHz from the curve, 10 ns into the run, and
  3.2007 GHz at 0.845 V against 3.1917 GHz after 1 us). The loop therefore locks at 0.845 V instead of the
  model's 0.908 V, and the divided edges arrive early from the first cycle, so the transistor error falls from
  497 to 240 ps in one reference cycle while the model's barely moves. The oscillator bench loads the tap buffer
  with estimated capacitors and feeds its bias from ideal 20 uA sources, and it reads the frequency 8 to 12 ns
  into its run. In the loop the tap drives the real divider and output buffer and the bias block gives 20.1 uA.
- At ss the transistors undershoot to -165 ps against the model's -60 ps, which points to a loop gain above the
  model's. The detector and pump pair's bench measures a gain of 1.19 at 0.1 ns and 0.85 V, and 1.59 at 1.3 V,
  at ss, while the model takes the pump's DC current.
- In every corner the oscillator's start-up moves vtune by 40 to 70 mV during the first 9 ns, through the
  varactors, while C1 holds the preset value. The model starts with every capacitor at the preset vtune.

The fix is not made yet. The candidates are a tuning curve measured with the loop's own loads and bias, a model
start from the measured vtune at the first reference edge, and the pump's short-pulse gain in the model or, better,
a pump whose short pulses carry the DC current. The row stays on the pending list until then.
