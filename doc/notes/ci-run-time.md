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

## Attempt 3: the fault's own bench, and the loop's chain first

The CI run of ed01969 did not end within CI's 120 minutes, and the project's own run of it took 150.9 minutes on
8 cores. There the pump fault reran the whole pump bench after every other check (38.8 minutes), and the loop's
closed transistor run, about 42 CPU minutes at tt alone, took 64 minutes of wall time, because every corner of
every bench runs side by side and the oscillator, model and pump benches run two ngspice runs each at times, so the
8 cores held up to about 16 runs. Three changes were made, none of them to a circuit or to a deck's options:

- The model's crossover with the pump's Icp comes from a short bench of its own, `crossover`
  (`benches/pump.py crossover`): the band search at the preset, Kvco at the lock vtune, Icp at the table's trim
  code and the filter and load there, as the pump bench measured them. The pump bench no longer measures the filter
  and load. On the working tree that became commit ec9ec9e, `signoff sim` of the new bench at ss read 2.340 MHz clean and
  1.479 MHz on a copy with the pump fault's patch, in 6.0 CPU minutes each, so the fault now reruns a bench under
  the plan's 15 CPU minutes.
- The oscillator, model, pump and crossover benches run at nice 10, so that the loop bench's runs, the longest
  chain of the sign-off run, keep a core each where the machine holds more runs than cores.
- The model bench measures its static offset beside its noise stage, and the loop bench measures its row's Icp,
  load and filter beside its power-up and probes, which need only the lock point; the closed loop's length is the
  first thing that needs them.

The first run of the pump bench after the split (ff, on the working tree) stopped at its first message with "No
module named 'benches'", because the path to the project's modules was set only in the new lock-point setup,
which the pump bench reaches after its current sweep. The path is now set with the bench's environment, and the
rerun at ff gave the figures of the run of ed01969.

Tried and not taken, each on decks of the run of ed01969 in a scratch folder:

| Change | Run | CPU | Against the deck as it runs |
|---|---|---|---|
| none (`method=trap klu`) | closed loop at ss, first 160 ns | 506 s | the same waveform to the last digit |
| `bypass=1` | the same | 476 s | divided edges up to 322 ps off |
| `bypass=1 reltol=1e-4` | the same | 530 s | edges within 1.5 ps, vtune 2.1 mV lower after 16 cycles |
| largest step 10 ps instead of 6.25 | closed loop at tt, first 160 ns | 6.2 min of wall time | edges up to 583 ps off |
| largest step 12.5 ps | the same | 5.4 min of wall time | edges up to 555 ps off |
| `klu` in the oscillator decks | band 9's window ends at tt | 42.3 s against 47.3 | frequency within 8 ppm |
| `klu` in the charge deck | the pump's sweep at 0.85 V, tt | 314 s against 339 | the same charges to six digits |

Device bypass buys about 6% on the closed loop, so the loop decks keep it off. A longer step moves the
oscillator's frequency, because the trapezoidal rule's frequency error grows with the square of the step, and the
run at 6.25 ps had not ended when those two had. KLU in the oscillator decks was not taken, because the design note
on solver options and the start state records it failing in the ripple run, and KLU in the charge deck was run at
one corner only.

`.ci/run` of ec9ec9e, in a fresh clone with nothing beside it, took 105.1 minutes on 8 cores and exited 0, with
every figure as in the run of ed01969. The benches took these CPU minutes, with about 12 runs on the 8 cores:

| Bench | tt | ss | ff | Wall time, longest corner |
|---|---|---|---|---|
| osc | 46.1 | 45.4 | 46.7 | 49 |
| model | 48.9 | 49.1 | 47.1 | 67 |
| pump | 38.4 | 37.9 | 38.8 | 35 |
| crossover | 6.5 | 6.3 | 6.3 | 6 |
| loop | 69.7 | 72.1 | 67.8 | 60 |

The loop's corners ran from 0 to 60 minutes in, against 92 minutes before; the loop bench at tt alone on the
same tree took 55.6 CPU minutes and 46.5 of wall time, so a crowded machine still slows each run by about a
quarter even at nice 0. The model bench at ff started only when the oscillator benches had ended, 48 minutes in,
and ended last, 95 minutes in; the faults then took 418 s. The run is inside CI's 120 minutes but over the 90
aimed at. The model bench runs its 16 band runs, its curves and its three lock points one ngspice run at a time;
running them two at a time once cores are free is the next cut.

## The model bench's outcomes of the band search

The model bench now judges every band that the band search can end on (design note on every outcome of the
band search), which adds the tuning curves of the bands near the worst outcomes, DC runs of the pump at six
vtunes and two or three more rows measured in full, and measures fewer bands at the preset, only band 0 and the
bands that some search counts. To keep its wall time, it runs its band rounds, curves and rows two at a time,
and the judgement beside its noise stage. Run alone, one corner at a time on 8 cores, it took 44.3 CPU minutes
and 27 minutes of wall time at ss, before band 0 joined the ladder, and 53.7 CPU minutes and 35 minutes at ff on
b238c5a, before its worst outcomes were measured in rounds.

The first sign-off run of these changes, on 45a884d, was stopped 62 minutes in, because the model bench at tt had
failed: ngspice's notes on gmin stepping, which it writes to stderr, landed inside the echoed line of one code's
current in the pump's DC run at 0.7 V, so the line could not be read. The pump's and the model's runs now keep
stderr apart and append it to the log after stdout.

`.ci/run` of 1bc99ec, in a fresh clone with nothing beside it, took 113.1 minutes on 8 cores and exited 0, with
every figure of the run of ec9ec9e unchanged and the faults in 387 s:

| Bench | tt | ss | ff | Wall time, longest corner |
|---|---|---|---|---|
| osc | 50.6 | 49.3 | 50.7 | 68 |
| model | 70.0 | 67.7 | 66.7 | 71 |
| pump | 39.3 | 38.7 | 39.6 | 38 |
| crossover | 7.8 | 7.2 | 7.5 | 9 |
| loop | 71.2 | 71.3 | 67.1 | 60 |

The model benches at tt and ss, with up to four runs each beside the loops, slowed the oscillator benches, which
ended 66 to 68 minutes in against 49 before, so the pump benches started only then, and the pump bench at ff ended
last, 107 minutes in. The run is still inside CI's 120 minutes, with 7 to spare.

`.ci/run` of 55c4ea9, whose benches and figures are those of 1bc99ec, took 84.1 minutes in a fresh clone with
nothing beside it, exited 0 and ran the faults in 264 s. The landing's run of b93bdea, with the same benches, took
110.4 minutes and the run of 1bc99ec 113.1, so the same benches can differ by about a quarter from run to run. The benches took these CPU minutes:

| Bench | tt | ss | ff | Wall time, longest corner |
|---|---|---|---|---|
| osc | 41.9 | 41.2 | 42.6 | 56 |
| model | 61.0 | 59.2 | 42.7 | 57 |
| pump | 26.7 | 25.3 | 25.1 | 23 |
| crossover | 4.2 | 4.0 | 4.1 | 5 |
| loop | 58.9 | 62.9 | 55.4 | 55 |

The model bench at ff started when the loop at ff ended, 51 minutes in, and the pump benches ended last, 79
minutes in. Wall times are read from the files' times in each run folder.
