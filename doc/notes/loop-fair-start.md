# Start of the transistor loop run

The first loop runs released the divider's reset 8 ns after start and compared the first divided edge with a
reference edge placed 0.5 ns ahead of it. At ff the transistor error fell from 497 to 240 ps in the first
reference cycle, far more than the 0.3 to 0.45% frequency offset of the oscillator explains, because the
oscillator and the divider had not settled when the comparison began.

The loop bench now runs in two steps. A probe run holds the pump (its switches parked on the dump node, vtune
floating on the filter) for 40 ns while the oscillator starts and the divider runs from its reset. The first
divided edge after 40 ns becomes the starting edge. The closed-loop run then repeats the same start with the
reference placed 0.3 ns ahead of that edge, and hold is released 0.3 of a period before it. The run's length
after the starting edge is 1.25 times the model's time to settle under 20 ps, plus 22 reference cycles, and
lies between 0.4 and 1.2 us.

In the first such run at tt (old oscillator and pump), the first error read 252 ps rather than 300 ps, and
vtune stood at 0.759 V at the starting edge against 0.733 V set at the start. The oscillator's start-up moves
vtune through the varactors while C1 holds its level, so the filter's nodes are not equal when the comparison
starts. A model started with every node at vtune then ran 24% of the step away from the transistors. The bench
therefore reads the pump node, C1 and vtune at the starting edge and starts the model's filter from those three
voltages.
