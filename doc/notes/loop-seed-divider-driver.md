# Loop seed after the divided clock's driver

The loop seed (`benches/loop_seed.sp`) was written again by `benches/loop_seed.py` from the tt model run for the
filter with its capacitance at vtune, the varactor wells and the T-switch preset. That run's netlist did not yet
hold the divided clock's driver (`div_drive`), which came in afterwards.

Written again from a netlist with the driver (the header and netlist of a `signoff sim signoff/fogel.toml model
--corner tt` run of commit d8f0d6a, with the model rows of the earlier run), the seed script stopped in its
settling transient (`optran`) with "out of range for cosh" in a varactor. The same happened with the row's trim
code set to the new table's 7 instead of 4. So the committed seed is the one written before the driver, and the
driver's two nodes are not pinned by it. The loop's rest run reaches its operating point from that seed by direct
iteration with the driver in place, which the loop bench checks on every run (it fails on gmin or source
stepping).

The settling transient is the seed script's only way to an operating point of the whole loop. It is fragile
in the same way as the gmin stepping that it replaced, so a start state that each bench makes for itself at its
own corner is the lasting fix. That is not built yet.
