# Pump charge before hold in a reference dropout

The logic bench's dropout case at 101.2 MHz resumes the reference on its old edge grid after 2 us, so a loop held
perfectly would keep lock. It lost lock 0.06 us after the references returned and declared it again 0.96 us later,
with no new search. The first divided edge of the dropout sets DN, which stays set with no reference edge to reset
it, and the watchdog raises `hold` only after two divided cycles without a reference edge. For those 20 to 30 ns
the pump sinks its full current. In the plant the pump node falls to its 0.1 V headroom floor within about 2 ns,
removing about 0.9 pC from the filter, which shares it onto C1 as about 16 mV of vtune (0.085% of frequency at
170 MHz/V). Over the 2 us of hold that drifts the divided clock by about 1.7 ns, beyond the 0.5 ns lock window.

Nothing was changed, because the row asks for relock within 5 us without a search and both dropout cases meet it
(1.0 and 1.6 us after the references return). The case file keeps `loses_lock = false` for the in-phase dropout, so
the bench does not require the loss there. A watchdog that raised `hold` after one divided cycle would halve the
charge but would also hold the pump on every cycle that a slow reference misses during acquisition.
