# Noise runs that stopped or cost too much

Three of the noise bench's first runs failed in ways worth knowing.

The pump's noise deck holds the output at vtune through a 1 MH coil and reaches its operating point only by gmin stepping, which the oscillator's runner rejects because an oscillator deck that needs it is fragile. The noise decks now use a runner of their own that accepts gmin stepping, because each of them holds its nodes with sources and coils and has one operating point. The impulse-sensitivity transient still uses the oscillator's runner and its start state.

The varactor bias deck used vtune, a plain DC source, as the noise input. ngspice printed a warning, aborted the analysis and left no spectrum, and only the later missing vector stopped the run. The input source now carries an AC value, and the runner fails on any aborted analysis as well.

The detector's on-time transient ran three reference cycles with a 2 ps step and took 84 CPU seconds. It now runs 1.6 cycles with a 20 ps largest step and takes about 5 s, and the on-time it gives moved from 272.2 to 273.6 ps at tt. The edge-stage deck took 55 s with twenty .noise sweeps over 43 points each, because every sweep solves every copy. The first three TSPC stages see the same load and share one copy, and the sweep keeps the eight points from 1 to 64 GHz that the estimate reads, which brings it to about 12 s.

The first block shares printed `jitter_pump_ps` equal to the pump's own source, without the detector's drivers, because the budget looked a name up among the sources before the blocks and the pump's source carries its block's name. The budget now takes a source or a block by keyword, and a test holds a block whose name is also one of its sources.
