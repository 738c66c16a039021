# Start state of the transistor loop run

The first transistor loop runs at tt started with the phase error rising from 0.5 ns to about 0.75 ns over the
first two reference cycles, and the transistor trajectory then differed from the model's by 84% of the step.
The probe run showed the cause. When the divider's reset was released at 3 ns, every TSPC stage rose on the first
clock edge, so the divided clock gave a rising edge about 0.5 ns after the release. The detector took it as a
divided edge with no reference edge before it and held DN for about 10 ns, which pulled vtune from 0.73 V to
0.06 V before the first reference edge arrived. The detector's flip-flops also started in whatever state the
operating point gave.

The loop deck now clears the detector's flip-flops by an initial condition, keeps the divider in reset until 8 ns,
when the oscillator has settled, and places the first reference edge 0.5 ns ahead of the first divided edge after
the release. The probe run finds that edge in the same deck without a reference.

The operating point of the whole loop does not converge by direct Newton iteration. With the default order,
ngspice then reported an overflow in a varactor's cosh term during gmin stepping. The loop deck sets `noopiter`,
so that gmin stepping starts at once, and the overflow no longer appears.
