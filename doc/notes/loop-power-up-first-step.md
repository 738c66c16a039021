# First step of the loop's power-up at ff

## Failure

In `.ci/run` of commit 506e3f3 the loop bench at ff stopped in its power-up: ngspice reported "-2020.83 out of
range for cosh" in the varactor `xvan` of core A and then "Timestep too small; initial timepoint", so no loop
figure was made at ff. The same deck at tt and ss ran through.

## Cause

The power-up is a transient with `uic` from zero, with the filter's nodes pinned at the model's lock vtune
(0.889 V at ff). ngspice sizes the first step from the print step, which was the 20 ns of the Gear step, and the
Newton iteration of that first step ran the varactor model's internal node hundreds of volts away, which is a
numerical failure, not a circuit one. The new varactor bias and the mode switches' gate rail changed the deck
enough to move it onto this failure at ff.

## Fix

The print step is now half the Gear step (10 ns), so the first step is halved, while the largest step stays at
20 ns. The deck of the failing run with only that change ran through at ff, and the tt and ss decks of the same run
ran through with it too (ngspice on the decks that the sign-off run wrote, outside signoff).
