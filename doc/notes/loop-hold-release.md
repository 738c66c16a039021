# Loop run stopped at the release of hold

The loop run now settles the oscillator and divider with the pump on hold and releases hold shortly before the
reference edge that starts the comparison. In the first run of that deck at tt (old oscillator and pump), the
release fell on the same instant as a falling edge of the reference. ngspice cut its step at the two coincident
breakpoints, a varactor's charge term overflowed its cosh on the next Newton iterations ("out of range for
cosh"), and the run ended with a time step too small at 43.33 ns. The same deck stopped at 50 ns, and one with
a 1 ns release ramp at the same instant, showed that the failure depends on the exact time points, while a release
moved 0.67 ns away from the reference edge ran through.

The release is now placed 0.3 of a reference period before the starting edge, clear of both reference edges
and of the last held comparison. The bench still fails on any ngspice error, so a recurrence stops the run
rather than passing unseen.
