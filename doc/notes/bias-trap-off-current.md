# Bias off current misread under trap

With enable low, the bias testbench read about 330 nA on every output at tt, although the output devices had their gates within 30 uV of vdda and the operating point with enable low gives a few pA. The current did not come from the channels (their drain currents were below 1 fA in the same run). It was the trapezoidal rule ringing on the capacitive current of the output nodes after they stopped falling, so the sampled terminal current held a false offset for microseconds.

The bias testbench (benches/bias.sp) now uses `method=gear`, and the same deck at tt reads 0.13 nA with enable low. The fault was seen in the dev copy of that deck at tt with the trap option. The start-up and settled currents were the same under both methods (20.14 uA at tt), so only the off-current figure was affected.
