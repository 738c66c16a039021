# Kit models rejected at ff without HSPICE compatibility

Run without the project's `.spiceinit`, ngspice stopped every ff deck of the divider at -40 C with "u0 at current temperature is not positive" on a 6 um, two-finger nfet of L 0.15 um (bench `benches/divider.py`, ff). The same deck runs when `ngbehavior=hsa` is set. The divider bench therefore writes a `.spiceinit` with that setting into its run folder and points `SPICE_USERINIT_DIR` at it whenever the caller has not set that variable.
