# KLU and the varactor model

KLU was tried to bring the bench's CPU time down. With `.option klu`, the first time steps of several decks failed with "out of range for cosh" in the varactor model (cap_var_lvt) and then "timestep too small", and with `klu bypass=1` the 212 ns ripple run still failed the same way on its last step at tt. The decks use the default sparse solver with `bypass=1`, which gave most of the saving (a 12 ns static run took 9.4 s of CPU with neither, 2.6 s with KLU alone), and ran those decks cleanly. The ripple run also stops 0.5 ns after its window. The bench keeps failing on any such message, so a deck that meets it at another corner stops the bench rather than giving a figure.

Every deck also carries a `.nodeset` of the centre taps, the regulator's gate and reference, and the pair's gate bias, and the bench fails when the log shows gmin or source stepping.
