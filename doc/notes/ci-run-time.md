# Sign-off run time

The sign-off run of b3f7089 took 107 minutes of wall time on 8 cores. The oscillator bench took 57 to 60 CPU
minutes a corner, the model bench 31, the pump bench 11 to 13 (and 10 to 12 for each of its six mismatch samples)
and the loop bench about 40 from its rest run on, after a prelude of about 20 minutes that repeated the model
bench's measurements. signoff starts the benches in the order in which the rows first name them (osc, model, pump,
loop, logic, then the own rows' benches), at most 8 at once, so the loop's three corners start only after 8 of the
15 oscillator, model and pump runs have ended, and they ran alone at the end.

## Attempt 1: cut what no row or plot reads

- **Oscillator bench.** A vtune ramp of 61 ns in every band gave nine-point curves that no row reads. Each band
  now runs once from rest at 0.4 V for 12 ns and has vtune stepped to 1.3 V for another 8 ns, which gives both
  ends of its window for the range and overlap rows (the high end reads up to about 0.05% low, because the
  varactors' coupling capacitors take back about 5% of the step over 57 ns, which errs on the safe side). The
  mode check starts every band from the other mode at 0.4 V and compares it with that band's run from rest at the
  same vtune, and ends at 36 ns instead of 40. Only the band nearest 3.2 GHz gets a ramp, for Kvco and the plot,
  and its static points at 0.85 and 1.3 V. The vtune load left this bench, because the model and loop benches
  measure it at each lock point. At fs this took 25.8 CPU minutes with the 40 ns mode checks.
- **Model bench.** The top band's frequency for the divider's margin comes from one static run at 1.3 V instead
  of a ramp. A vtune load at 25 MHz instead of 10 MHz would have cut 60 ns from each of its three runs, but it read
  900 fF against 1055 fF at 10 MHz (band 10 at 0.895 V, fs), because the gates' bias resistors shunt the varactors'
  coupling capacitors, so the load stays at 10 MHz, near the pole that it sets with R1 and the shunt capacitance.
- **Loop bench.** It measures only its own 100 MHz lock point: the bands that the search tries there, that
  band's curve, its load, trim current and filter. It measures the pump's charge gains in a second ngspice run
  beside the closed loop, which reads them only afterwards. At fs its runs took 38 CPU minutes from the rest run
  on.
- **Pump bench.** A mismatch sample, named so on its header's title line, runs only what the sampled spur row
  needs: the search, Kvco, one charge sweep at the lock vtune for the offset and the ripple run there. At fs the
  six samples took 344 to 366 CPU seconds each, against 616 for the corner.

## Attempt 2: two shorter loop runs

The specification lets two runs serve in place of the closed transistor loop where that takes over 30 minutes a
corner: a settling run with a behavioural oscillator and divider fitted to their benches at that corner, and ten
reference cycles on transistors alone. Both were built and run at tt on the tree of 1985f0e. The settling run
(detector, pump, filter, bias and the divided clock's driver on transistors, the oscillator and divider as one
block that integrates the measured curve, moved by the probe's offset) gave a lock error of 9.5 ps and a model
agreement of 5.3%, and two ten-cycle transistor runs showed 32 oscillator cycles in every reference cycle and a
correction of the right sign for either sign of error. Its loop-gain ratio read 1.182, outside the own row's 0.9
to 1.1, the pump's charge in the settling run moved with the time step (C1 rose 18.44, 18.96 and 19.78 mV over
ten cycles at 20, 5 and 2.5 ps), and the bench still took 30.2 CPU minutes from its rest run on, because the
settling run keeps the 6.25 ps step. It was not taken: it would have traded a met own row for a miss and not
brought the run near 45 minutes.

## Result

`.ci/run` of 44787f9 took 86 minutes on 8 cores, the checks 84.5 (107 before). The benches took these CPU
minutes:

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 35.5 | 33.3 | 34.7 |
| model | 28.6 | 29.0 | 30.3 |
| pump | 11.0 | 10.3 | 12.6 |
| pump, each mismatch sample | 6.4 to 7.3 | | |
| loop, from its rest run on | 46.5 | 44.8 | 44.0 |

The oscillator bench ran 30 to 32 minutes of wall time and the model bench 38 to 39, with every bench of every
corner side by side, and the loop's corners started when the oscillator's ended, 32 to 37 minutes in, and ran 47
to 50 minutes. The oscillator bench took about 1.7 times its 20-minute goal, because its 16 mode checks
of 36 ns each and the 212 ns supply-ripple run alone take about 22 CPU minutes in a crowded run (two thirds of its 1193 ns), and the whole run
misses 45 minutes by about 40, because the loop's closed transistor run takes about 28 CPU minutes on its own. The
pending row loop-run-time holds the figures. The model bench's time-out was raised from 60 to 80 minutes after
this run, to twice its wall time.
