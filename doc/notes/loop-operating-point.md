# Operating point of the loop deck

The loop deck used `noopiter`, so ngspice went straight to gmin stepping for its operating point. With the
voltage-fed oscillator that path printed "out of range for cosh" from a varactor at tt and at ff, and the bench
stopped on the error line. The operating point that gmin stepping found at tt was also wrong: the bias block's
gate line stood at 0.86 V instead of 0.53 V, the regulator's reference at 1.64 V instead of 0.21 V, and the centre
taps at 0.61 V instead of 0.21 V. The deck would have started its transient from a bias block that had not
started.

The kit's solver options do not help here. KLU takes no `.nodeset`, and with the default solver a node set
taken from a whole operating point still met the cosh overflow in the direct iteration at tt and ff.

The deck now finds its operating point by ngspice's settling transient (`optran 0 0 0 5n 3u 0`: no direct
iteration, no gmin stepping, no source stepping, a 3 us transient in 5 ns steps). At tt this gave the centre
taps at 0.212 V, the reference at 0.214 V and the bias gate lines at the oscillator bench's values, with the tank
still at rest, in 69 s of CPU. A 200 ns settling transient was too short, because the regulator's reference
filter and the bias start-up take a few hundred nanoseconds. The bench fails when a log shows gmin or source
stepping, or no finished settling transient.

At ff the same settling transient stops on the varactor's cosh overflow at its first 20 ns step. Runs with 2,
5 and 10 ns steps, and one with a 2 us supply ramp, had not finished after several minutes each and were stopped.
The loop deck at ff is therefore still without an operating point, and stands on the pending list.

The 3 us settling transient was first too short at tt as well. The pairs' gate bias is filtered by 100 kohm into
about 19 pF (its own 2 pF and the four coupling capacitors behind their 19 kohm resistors), a 2 us time constant,
so after 3 us the gates stood at 0.57 V instead of 0.79 V and the oscillator did not start from its kick. The
settling transient now runs 12 us in 20 ns steps. The same filter means the oscillator needs about 10 us after
enable, which the pending list records.

The loop deck no longer uses the settling transient. Every run starts from a pinned start state whose
operating point converges by direct iteration at tt, ss and ff, as described in Settled start of the
transistor loop run. The settling transient now serves only `make loop-seed`, at tt.
