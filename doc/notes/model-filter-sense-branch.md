# Filter fit with the servo pump

After the servo pump was merged, the model bench stopped at every corner with "filter fit misses the simulated
response by 3.8%". The fit held R1, C1, C2, R3 and C3 only, while the pump's servo senses its output through
200 kohm into 2 pF. Above its 400 kHz corner that branch loads the pump node like 200 kohm, and below it adds
2 pF beside C1, a few percent of the impedance that five values cannot absorb within the fit's 2%.

The fit now holds the sense branch as two more values (rs in series with cs to ground). The linear model's
impedance and the time-stepped model's filter carry it as a fourth node, the closed-form step response refuses a
filter that has it, and the loop bench reads the sense node's voltage at the starting edge with the other three.
Tests recover the seven values from synthetic AC data and check that the sense node keeps its own charge.
