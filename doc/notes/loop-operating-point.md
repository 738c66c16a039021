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
