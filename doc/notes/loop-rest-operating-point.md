# The loop's rest state as an operating point

The loop's rest state comes from a power-up of the whole loop over 6 us, which leaves the regulator's and the
core's bias nodes 11 to 62 mV from where 20 us of power-up takes them at ss, and the held oscillator then ran
+0.251% off the oscillator bench's curve there (own row probe_offset, within 0.2%).

Commit 81eed34 cut the power-up to 1 us and took its last point as the nodesets of an operating point of the same
rest deck, with the filter pinned at the model's lock vtune. At ss (development run on the sign-off netlists of
44787f9) the operating point converged directly, came within 3.2 mV of the 20 us levels, and the probe offset
read +0.147%, with a lock error of 18.0 ps, an agreement of 7.9% and 38.5 CPU minutes from the rest run on.

In `.ci/run` of 81eed34 (fresh clone, empty HOME) ss and ff ran to their ends (probe offset +0.147 and +0.153%),
but at tt the loop bench stopped: the first held probe did not oscillate ("frequency needs at least 3 rising
crossings, found 0"). Cause: at tt the 1 us power-up ends inside the oscillator's enable window (its delay nodes
at 1.29 and 1.35 V, the fast gate bias vfast at 0.27 V), and the operating point settles that window as if it had
closed (delay nodes at 1.8 V, vfast at 0.01 V, the gates gan and gbn at 1.03 V against 0.74 V). The start run then
moved the core's gate nodes by -178 and +210 mV, and the probe started from those shifts did not oscillate.

Commit 9f97f60 reverts the change, so the loop starts from the 6 us power-up again and probe_offset stays on the
pending list. The fix to try next is to keep the enable window's nodes at their power-up levels in the operating
point (pin them with `.ic`, or end the power-up after the window at every corner), checked at tt first.
