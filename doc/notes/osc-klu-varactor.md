# Solver options and the start state

KLU was tried to bring the bench's CPU time down. With `.option klu`, the first time steps of several decks failed with "out of range for cosh" in the varactor model (cap_var_lvt) and then "timestep too small", and with `klu bypass=1` the 212 ns ripple run still failed the same way on its last step at tt. The decks use the default sparse solver with `bypass=1`, which gave most of the saving (a 12 ns static run took 9.4 s of CPU with neither, 2.6 s with KLU alone), and ran those decks cleanly. The ripple run also stops 0.5 ns after its window. The bench keeps failing on any such message, so a deck that meets it at another corner stops the bench rather than giving a figure.

At ff the bench's decks reached their operating point only through gmin stepping, even with a start state for the centre taps, the regulator and the gate bias. A start state for every node but the divider's, taken from the tt operating point, converges directly at every corner. It is kept in the oscillator bench's start-state file, and each deck adds the bank's gate lines at the levels of its own band. The bench fails when a log shows gmin or source stepping.
