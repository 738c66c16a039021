Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the requirements
and the plan. They worked concrete cases through it by reading and arithmetic, with no circuit simulation, and
reported only faults they could show. The plan was fixed afterwards, and no limit was eased. A second reading
of the plan against the specification added cases 10 to 13. Cases 10 and 13 were checked by the shortest
simulation that shows each. Cases 11 and 12 concern logic that is not built yet, so they were checked by
arithmetic only.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The crossover was taken as Icp R1 Kvco / N. With the plan's first values the true crossover is 2 pi lower,
       about 0.5 MHz with 44 degrees, and a 1 ns start error needs about 3 us to settle.
     - blocks bandwidth and lock rows
     - Icp about 740 uA at trim code 8 (I0 about 490 uA), R1 6.2 kohm, C1 56 pF, for 2.65 MHz.
     - ``model`` bench rows bandwidth_min, bandwidth_max and phase_margin at every corner, and the pytest of the
       model's crossover and margin against the closed form.
   * - 2
     - The phase-margin budget left out C3 and the corner R and C. At ss every filter frequency falls by 1.35
       while the pump's tracking holds fc, which left 46 degrees at 3.5 MHz.
     - blocks phase_margin at ss
     - Third pole moved up and the budget kept with the corner's R and C. The filter values are now those of
       case 10 below.
     - phase_margin at every corner, with the filter fitted from the corner's own netlist in the ``model`` bench.
   * - 3
     - With the varactor gates on the tank nodes almost none of each band lies above vtune 0.9 V, so the preset
       leaves targets above the band centre out of reach.
     - blocks cold lock and lock at the corners
     - Varactors AC-coupled through MIM with a res_high_po bias, so each band's centre sits mid-window. The
       oscillator bench reports v_centre per band and the pump polarity follows the sign of Kvco.
     - ``osc`` bench (Kvco and v_centre per band), band_overlap row, tuning-curve plot.
   * - 4
     - With S1 open alone the in-phase solution survives and wins at start-up, so mode 0 repeats mode 1.
     - blocks range_low
     - S2 ties unlike nodes in mode 0, so only the anti-phase solution exists.
     - ``osc`` bench starting every band from rest and from the other mode, printing each band's frequency and
       inter-core phase, and the range_low row.
   * - 5
     - A synchronised copy of the divided clock, sampled at the reference rate, reads a few counts instead of
       256, so the search ends on the top band and the monitor flags in lock.
     - blocks search and monitor
     - Free-running Gray counter in the divided-clock domain, sampled at the window's ends. Windows with hold
       raised are discarded. Both clocks are timed at 8 ns.
     - Logic bench and flow rows. The logic is not built yet, so these stand in the pending list.
   * - 6
     - The calibration error was judged from the last trial's count, which belongs to another code, so every
       target whose nearest code is even set the error.
     - blocks logic_bench
     - Every trial's count is kept and the chosen code's own count decides.
     - Logic bench sweeping the target over every band. Not built yet, so pending.
   * - 7
     - The lock window sampled UP or DN 0.5 ns after the reference edge, so a leading divided clock was never
       seen and a fast oscillator slipping cycles could be declared locked.
     - risks lock status
     - UP delayed by 0.5 ns is sampled on DN's rising edge and DN on UP's, by the same kit cells.
     - ``pfd`` bench with errors of plus and minus 0.3 and 0.7 ns at every corner (``make pfd-window``), kept as
       own rows. The logic bench case of a fast oscillator comes with the logic.
   * - 8
     - A trim entry keyed on the band's own centre under-trims at ff, because at lock the tank capacitance is set
       by L and f.
     - risks bandwidth at ff and ss
     - Each trim entry is characterised with its band locked at the target.
     - ``model`` bench sweeping 97.5, 100 and 102.5 MHz at every corner.
   * - 9
     - The plan's run times added to about 185 CPU minutes, over the CI aim.
     - minor
     - The transistor loop starts from 0.5 ns and runs 1.2 us, and its CPU time is stated.
     - The ``loop`` bench prints ``cpu_s``, and the README gives it per corner.
   * - 10
     - The varactors load vtune with more than C3. The plan's filter assumed 0.4 pF there, and the oscillator
       bench measures 1.09 pF at rest and 0.92 pF while oscillating (band 8, tt). With that load the plan's
       third pole falls and the margin drops towards 42 degrees in the worst ss case, while a model that lists
       only the filter values would not see it.
     - blocks phase_margin
     - The model bench measures the capacitance at vtune in the same run and adds it to C3. R3, C3 and C2 were
       resized to 1.0 kohm, 0.2 pF and 1.0 pF to hold the margin with that load.
     - phase_margin at every corner, from the ``model`` bench with the measured load.
   * - 11
     - A correct band search can end with a count up to 3 counts from the target, so a threshold of half a band
       step (1.6 counts) sets the calibration error while the loop locks. Found by arithmetic, since the logic is
       not built.
     - blocks logic_bench
     - The error is set only at a miss of 4 counts or more. A target outside every band still misses by at least
       4.8 counts. The rule is in the logic page of the documentation.
     - Logic bench with targets 3 counts from a correct result. Not built yet, so pending.
   * - 12
     - The monitor's two-byte count can be read torn across a window boundary, so a healthy 1023 or 1024 reads as
       1279 or 768. Found by arithmetic, since the logic is not built.
     - risks the self-test
     - Reading the low byte copies the high bits of the same count into a holding register, which the high byte
       returns. The read order is in the register table.
     - Logic bench with a window ending between the two reads. Not built yet, so pending.
   * - 13
     - The plan gave ``osc_core`` one node pair per core, so wired by name the switching pairs would sit on the
       coils' outer ends and the series resonance that sets the design apart would be lost without any binding
       row noticing.
     - risks the oscillator's technique
     - ``osc_core`` has separate ports for the four inner taps (ta_p, ta_n, tb_p, tb_n), which carry the switching
       pairs. The varactors stay on the outer ends.
     - Own row series_resonance_taps: the ``osc`` bench prints the tap-to-tank swing ratio, 0.76 at tt, which
       would read 1 with the pairs on the outer ends.

Review of the first loop
------------------------

The first transistor loop was reviewed as it landed. Its netlists and notes were read, the oscillator, pump and
detector were run at tt, ss and ff, and band 8's tuning curve was measured at ten vtune points at tt. The
changed parts of the plan were then read once more. The table keeps each finding with what was done about it.
Figures in the last column name the run that gave them, and the README's results table gives every row's
figures from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PMOS current sources fed the centre taps, so the tank ran current-limited. At tt, band 15, vtune 0.4 V the
       centre tap sat at 0.76 V and each inner tap swung 0.40 to 1.12 V as a sine, never reaching ground.
     - blocks the oscillator's technique
     - The core is voltage-fed by a new leaf block, ``osc_reg`` (error amplifier, a PMOS pass device per core,
       40 pF at each centre tap), at a Vct of about 0.175 V. The pairs' gates are coupled from the opposite
       outer ends, R_G is a tenth of its first value, and MIM from each tap to ground tunes the taps' common
       mode near 2 f0. The taps rest within 7 to 20 mV of ground for about 40% of each cycle at every corner
       and peak at about 2.2 Vct, short of the ideal pi Vct, because the coils' common-mode branch has a Q of
       about 7 at 2 f0. Three attempts are recorded in the design notes.
     - ``osc`` bench own rows switching_class (least share of a period in deep triode, at least 0.35) and the
       printed ``vct_v`` and ``tap_low_v``, at every corner.
   * - R2
     - A voltage feed at 0.35 to 0.5 V would draw 15 mA (27 mW) at 0.35 V, a long NMOS at Vgs = Vct has no
       gain to start, and a closed S1 saw 2.07 V gate to channel at ff.
     - blocks power, start-up and device_stress
     - Vct about 0.2 V. The pairs' gates are AC-coupled to the opposite taps and biased from a threshold
       replica 0.1 V up. Every band starts from rest at every corner, and stress is taken over every terminal
       pair of every 1.8 V device in both states of each switch.
     - ``osc`` bench rows range, overlap, device_stress and mode_errors at every corner; power in the ``loop``
       bench.
   * - R3
     - Kvco was a three-point chord. Band 8 at tt had local slopes of 60 to 172 MHz/V against a chord of 120,
       and the tt lock transient matched the model only with Icp times 1.5.
     - blocks bandwidth_max, phase_margin, model_agreement
     - Every band is measured at ten vtune points in one ramped run, and the model takes Kvco as the local
       slope of the measured curve at the lock vtune of the band in use. I0 was moved to about 350 uA.
     - pytest on an S-shaped curve whose chord and local slope differ by 40%; bandwidth rows at every corner;
       the loop-gain ratio row.
   * - R4
     - The oscillator bench fed the core from ideal sources and loaded its tap with estimates, the vtune load
       was taken in mode 0 and bank 0 at rest, Icp was interpolated from three codes, C2 left out the pump's
       output node, and the model chose the trim code.
     - degrades bandwidth, margin and agreement
     - The oscillator bench is fed by the bias block and loaded by the divider and the output buffer. The model
       bench measures the vtune load in the band in use while it oscillates at its lock vtune, Icp of the code
       in use at that vtune, the preset level, and the filter with the pump's output node (including the
       servo's sense branch). The trim code comes from the logic's reset table in ``rtl/fogel_pkg.sv``, chosen
       over the corners and references that use each band. The loop's oscillator ran 0.24% faster than the
       bench's curve at tt, from the bench's vtune ramp and the trapezoidal rule's step-dependent frequency, so
       the loop bench reads its own oscillator's frequency while the pump holds and moves the curve onto it.
     - ``model`` bench figures at every corner; tests of the table's parser and generator.
   * - R5
     - step_error_pct scored a gain error of 1.25 at 11.5%.
     - blocks the check of the bandwidth rows
     - The loop bench fits the ratio of loop gains that brings the model onto the transistor trajectory.
     - Own row loop_gain_ratio, 0.9 to 1.1, at every corner; pytest recovering 1.25 and 0.8 from model runs.
   * - R6
     - At ff the transistor error fell from 497 to 240 ps in the first reference cycle, so the comparison
       started before the oscillator and divider had settled.
     - blocks model_agreement at ff
     - With the pump on hold, a rest run settles the bias nodes, a start run measures how far the
       oscillator's start-up pulls the slow bias nodes, and up to three probes move vtune until the held
       oscillator runs within 0.02% of N times the reference, with those slow nodes at their oscillating
       levels. The closed-loop run applies the phase error at a divided edge of the last probe's state, and the
       model starts from the pump node, C1, vtune and the servo's sense node averaged over eight oscillator
       cycles at that edge.
     - ``loop`` bench at every corner (``loop.start_error_pct``, ``loop.probe_drift_mhz_us``); pytest on
       the start state and the node averaging.
   * - R7
     - The serializer load was placed twice, and power counted its inverters.
     - degrades power, duty and CPU
     - One instance, at the bench's top level, on a supply of its own outside the IP's power.
     - ``loop`` bench power and duty cycle.
   * - R8
     - No amplifier matched UP to DN. The static offset was 15 ps at ss and 0.85 V and 50 ps at 1.3 V.
     - blocks lock_corners, risks spur
     - A replica stack of one sixteenth of both pump paths, and a servo amplifier with NMOS and PMOS input
       pairs that sets the DN mirror so that the replica sits at the output's filtered level. The dump
       follower is kept.
     - ``pump`` bench own row pump_static_offset (at most 5 ps at 0.4, 0.85 and 1.3 V), with the spur rows.
   * - R9
     - Nine edits to the bench code behind binding rows left every test passing.
     - blocks the test requirement
     - Tests with known answers on synthetic waveforms and logs, in both orders and with garbled input.
     - pytest: each of the nine edits now fails at least one test.
   * - R10
     - A band that started in the wrong mode was only printed.
     - risks range_low
     - The mode check counts such bands.
     - Own row mode_errors, at most 0, at every corner.
   * - R11
     - The loop deck reached its operating point only by gmin stepping, where the varactor model can overflow.
     - risks every loop row
     - The loop deck pins every node from a seed (the loop's operating point at tt, found once by ngspice's
       settling transient and written by ``make loop-seed``), so the operating point converges by direct
       iteration at every corner, and a 4 us rest run in Gear steps settles the corner's bias nodes without
       starting the oscillator. The bench fails when a log shows gmin or source stepping, any ngspice error or
       no operating point. The oscillator bench's decks start from a generated start state
       (``benches/start_state.py``) and fail on stepping the same way.
     - ``loop`` and ``osc`` benches at every corner; pytest on the log check and the start state.
   * - R12
     - The beta multiplier gave 12.7 uA at ss, -40 C, 1.71 V and 35.5 uA at ff, 125 C, 1.71 V.
     - risks every biased block at the crossings
     - The multiplier's resistor is now n diffusion in the source of a wide PMOS pair near weak inversion, so
       the current goes nearly as 1/R rather than 1/(mu R^2). The bias bench reads 15.8 to 23.7 uA at every
       sign-off corner and crossing, with tt unchanged at 20.1 uA. A bandgap current that was tried first
       is recorded and was not taken.
     - ``bias`` bench rows at every corner; ``make crossings`` (shortest bench of each block at the four
       crossings, outside CI), whose misses stand on the pending list.
   * - R13
     - The loop took 42 CPU minutes a corner, and CI 65 minutes on 8 cores.
     - risks CI on two cores
     - The duplicate load was removed, the model's lock-time and noise runs left out of the loop bench, the
       slow bias nodes started at their oscillating levels, the run started without a frequency error, and
       its length sized from the model's settling time. No corner needs more than 30 CPU minutes, so the
       specification's two shorter runs are not used.
     - The ``loop`` bench prints ``cpu_s``; the README gives every bench's CPU time.
   * - R14
     - The pump's charge for short errors was never measured, and at ss the gain was 1.2 to 1.6 for 0.1 ns.
     - degrades the model's loop gain and the spur
     - The pump bench measures the charge for errors of 20 ps and 0.1 ns of both signs, with the filter as the
       load, relative to the static offset.
     - ``pump`` bench own rows pump_gain_up and pump_gain_down, 0.8 to 1.25, at every corner.

Review of the loop with its logic, model and corners
----------------------------------------------------

The landing of the control logic, the full model and the corners was reviewed as it landed. Its netlists and
notes were read, the idle pump was simulated at the corners and the hot crossing, the pump's charge deck was run
at ss with and without a current at twice the carrier injected into vtune, one-line edits of the bench and model
code were run against the tests, the logic bench was run with cases it did not hold, and the loop bench was run
at other process corners of the kit and other references. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Outside preset the preset divider floats to vdda, and the lvt PMOS of the preset switch leaked 12 nA into
       vtune at tt, 182 nA at ss and 4.0 uA at ff, 125 C, 1.71 V, about 90 ps of static offset at the hot
       crossing.
     - blocks lock at the hot crossing
     - The preset switch is a T-switch whose midpoint is parked on ``dump`` outside preset, so the out-side gate
       holds at most about 30 mV. The idle current is 0.004 nA at tt, -2.3 nA at ss and 0.0005 nA at ff
       (design note on the preset switch's leakage). The remaining 28 nA at ff, 125 C, 1.71 V comes from the UP
       steering switch and stands on the pending list under the crossings.
     - ``pump`` bench own row pump_idle_current, at most 20 nA, at every corner; the pump at the four
       crossings (crossings note).
   * - R16
     - R3 of 1 kohm with C3 of 0.2 pF left about 105 mVpp at twice the carrier on vtune, which ran the loop's
       oscillator 0.5 to 0.8% above the oscillator bench's curve, where the bench held vtune with an ideal source.
     - degrades bandwidth_min, model_agreement, spur
     - C2 0.1 pF at the pump node, R3 200 ohm, C3 1.1 pF at vtune besides the varactors' wells, with the margin
       within 0.4 degrees of the old filter. The ripple fell to 44 mVpp at tt, not the 10 mVpp estimated,
       because about 10 pF at vtune would be needed for that and the margin allows about 2.7 pF of shunt
       capacitance with R1, C1 and Icp as they are. The oscillator bench's rest and ramp runs now drive vtune
       through the filter, so its curve carries the ripple's shift as the loop does (design note on the shunt
       capacitance at vtune).
     - ``loop`` bench own row probe_offset, within 0.2%, at every corner; bandwidth and margin rows.
   * - R18
     - ``pytest.approx`` with only ``rel`` keeps an absolute tolerance of 1e-12, so the noise tests passed the
       jitter integral without its factor f, its band cut to 20 MHz, and a filter fit with C3 anywhere from 0 to
       1.25 pF.
     - blocks the jitter row's evidence
     - Every comparison of values below a picosecond in the tests has an absolute tolerance small against the
       value, or compares ratios (34 comparisons in six files).
     - pytest: the two noise edits and the C3 edit each fail a test (design note on the model bench's code
       tests).
   * - R19
     - Setting lock_error or step_error to 0, or halving the power in the loop bench, the divider's power or the
       oscillator's core power left every test passing.
     - blocks the evidence of lock, agreement and power
     - Tests of ``analyse_loop`` on a synthetic loop run with known lock error, step error, power and duty, and
       of the divider's and the oscillator's power figures where they are made.
     - pytest: each of the five edits fails a test (design note on the model bench's code tests).
   * - R21
     - The kit's varactor has no n-well junction, so the wells of about 450 varactor units on vtune were not
       simulated.
     - degrades the vtune load and the hot-corner offset
     - Each varactor group's well sits on vtune, sized from the layout rules (186 and 219 um2). The sign-off
       library has no substrate to n-well diode, so its substrate to deep n-well junction stands in, with about
       1.3 times the capacitance and more leakage (203 fF and 2.9 pA at tt, 245 fF and 12 nA at ss, 125 C). C3
       was cut to 1.1 pF to keep the shunt capacitance at vtune (design note on the varactor wells).
     - The model bench's vtune load, measured with the wells in the oscillator; the ``pump`` bench's idle
       current.
   * - R22
     - Every logic bench case drove the reference 4 ns high, and coincident divided and reference edges were
       forced 1 ps apart.
     - minor
     - Every case states its reference duty, and cases at 30% and 70% run a search, a dropout and a dropout in
       phase. Coincident edges are delivered in the same time step in four orders. A case of coincident falling
       edges found that the watchdog could raise hold with the reference present, because one toggle sampled at
       its own rate loses changes. The watchdog now has a toggle on each reference edge, each synchronised apart
       (design note on the watchdog's coincident fall).
     - ``logic`` bench, 65 runs, failures 0.
   * - R17
     - At ss the loop's error settled flat near -37 ps while the pump bench gave 6.8 ps, and C1's slope over the
       last 20 cycles accounted for only about 4 ps.
     - blocks lock_corners at ss
     - The detector's input skew was the main part: the divided clock came from the last TSPC stage's minimum
       inverter with a 120 ps edge at ss, against the reference's 100 ps edge through 50 ohm, and the two
       clkbuf_2 inputs decided -16.7, -29.8 and -8.6 ps apart at tt, ss and ff. A driver after the last stage
       (``div_drive``) is sized on the skew itself, which is now +2.0, -3.1 and +4.2 ps (design note on the
       detector's input skew). The loop locks to 8.8, 18.1 and 10.6 ps at tt, ss and ff in the sign-off run
       of b3f7089.
     - ``pfd_skew`` deck bench own row pfd_input_skew, within 5 ps, at every corner; the ``loop`` bench prints
       pfd_skew_ps and c1_slope_mv_us from the loop's own edges; lock_corners.
   * - R20
     - The loop-gain ratio read 0.83 at ss and 0.71 at ff against a model that drives the filter with the DC Icp.
     - blocks loop_gain_ratio, model_agreement
     - The loop bench measures the pump's charge gains with UP and with DN the longer pulse and its static offset
       at the held loop's vtune and trim, the time-stepped model takes them, and the ratio is fitted with a free
       offset, its residual printed. Refits of an ff and an ss run showed that neither the unequal gains, the
       offset nor the servo's lag accounts for the ratio. The pump's first two pulses after the hold release
       carry almost no charge, and a fit from the first edge lowers the gain to make up for them. The ratio is
       therefore fitted from the third reference edge, with the fit from the first edge printed beside it
       (design note on the loop-gain ratio and the restart from hold). The restart's cause in the pump is not
       found and stands on the pending list. The ratio reads 1.054, 1.038 and 1.046 at tt, ss and ff in the
       sign-off run of b3f7089, and 0.80, 0.83 and 0.78 from the first edge.
     - ``loop`` bench own row loop_gain_ratio at every corner, with gain_fit_residual_pct,
       gain_fit_offset_ps and gain_ratio_first_edge printed.
   * - R23
     - At another process corner of the kit the oscillator's band decks and the loop's load decks reached their
       operating point only through gmin or source stepping, so the model and loop benches stopped before any
       figure. The committed start state and seed were made at tt alone.
     - degrades every bench outside tt, ss and ff
     - Each bench makes its own start at its corner. The oscillator bench powers its deck up from zero in Gear
       steps that keep the tank at rest and sets every later deck's operating point from the last point, less
       the driven nodes, the bank's gate lines, the divider and the varactors' inner nodes, and the loop's rest
       run is the same power-up of the whole loop. Both committed states and their generators are gone, and the
       measurement decks still fail on any stepping (design note on the start states made by each bench).
     - The osc, model, loop and pump benches ran to their ends at fs (``benches/process_corners.toml``,
       ``make process-corners``), with their figures and misses in that note; every sign-off corner. In the
       sign-off run of 44787f9 the loop's probe offset at ss read +0.251% against the own row's 0.2%, likely
       from a bias node not settled at the end of the loop's power-up, and stands on the pending list.
   * - R24
     - The search left the lock anywhere from the preset to about a band step above it, where the varactors'
       S-curve moves Kvco by up to 4 times, and the trim table was fitted to the lock points of the three judged
       corners. At another corner the table gives a bandwidth outside 1.8 to 3.5 MHz.
     - blocks bandwidth_max and phase_margin off the fitted points
     - The search ends on the nearest band, from counts it already holds, so the cold lock takes no longer
       (design note on the band search to the nearest band). A trim chosen over the whole span where the search
       can leave the lock found no code that holds the window, with the single S-curve and with varactors in
       three staggered groups, which flattened Kvco within a corner but lowered it by about a third. Neither was
       taken, and the table stays fitted to the lock points (design note on Kvco over the span where the lock
       can land). It stands on the pending list.
     - ``logic`` bench cases of the nearest band and ``tests/test_search.py``; bandwidth_min, bandwidth_max and
       phase_margin at every sign-off corner; the model bench at fs read 3.5005 MHz and 54.9 degrees.

Review of the filter, the detector's skew, the nearest band and the start states
--------------------------------------------------------------------------------

The landings that moved the filter's capacitance to vtune, parked the preset switch, added the varactors' wells
and the divided clock's driver, picked the nearest band and let each bench make its own start state were reviewed
as they landed. The netlists, notes and pending list were read, the coils' quality factor was taken from an AC
deck of each coil, the band ends were run at 1.89 V, one-line edits of the bench and model code were run against
the tests, and the model and loop benches were run at another process corner of the kit, at the other ends of the
reference range, at the hot crossing and with a larger phase error. No limit was eased. R29, R30 and R33 to R35
are open and are taken after the logic's flow.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - On a clean clone the filter fit's search drove a log-parameter to overflow on bad data, and the model
       raised ``ValueError`` inside the residual, so ``test_filter_fit_rejects_bad_data`` failed. Only cocotb was
       pinned.
     - blocks CI
     - Each fitted value is bounded to a third to three times its start, and a failed, non-converged, pinned or
       non-finite fit, or an exception inside the residual, is a ``BenchError`` (design note on the model bench's
       code tests). Every requirement is pinned to the version that CI installs.
     - ``tests/test_pll_bench.py``, the fit at the corners and its failures; ``.ci/run`` on a clean clone.
   * - R26
     - Each coil's pi model gave a Q of 12.2 at 3.2 GHz, not 11.
     - costs margin on every oscillator row
     - The series resistors of coil_a and coil_b were scaled by 1.104 and 1.108, to Q 11.0 at 3.2 GHz (design
       note on the coils' damping).
     - ``coil_q`` deck bench, own rows coil_a_q and coil_b_q (11.0 +- 0.2) at every corner.
   * - R27
     - The closed mode switch's gate line sat at vdda while the tank's outer ends dipped below ground, 1.969 V at
       tt, 27 C, 1.89 V and 1.968 V at ss, 125 C, 1.89 V.
     - blocks device_stress inside the supply and temperature ranges
     - S1 and S2 are driven from a rail at 0.96 of vdda (design note on device stress at 1.89 V). The worst pair
       is then 1.908 V at both conditions.
     - ``make crossings`` corners tt_hv and ss_hot_hv (band ends); device_stress at every corner.
   * - R28
     - The varactors' gate bias was a bias current in one res_high_po, so the C-V curve slid along vtune with
       temperature and the beta multiplier while the preset stayed put. At ss, -40 C, 1.71 V the 102.5 MHz target
       locked on the flat top of its band (0.10 MHz, 14 degrees), and at sf two references gave 1.23 and
       1.24 MHz.
     - blocks the bandwidth rows off the sign-off corners
     - The bias is a res_high_po divider between vdda and the centre tap, and the preset follows vdda and the tap,
       so only the kit's own process shift of the varactor (0.112 V) is left between them. The trim table is chosen
       over tt, ss, ff, sf, fs and the four crossings at 21 references (design note on the varactor bias over
       process and temperature). By that characterisation the bandwidth runs from
       1.45 MHz (ss, -40 C, 1.71 V) to 3.77 MHz with 52.9 degrees (fs), and Kvco at lock spans 93 to 259 MHz/V, so
       the 1.5 to 1 aimed at is not reached; it stands on the pending list. The model bench, run once at sf, fs
       and the four crossings it covers, misses at fs, 102.5 MHz (3.79 MHz, 53.5 degrees) and at ss, -40 C,
       1.71 V, where 97.5 MHz gives 1.59 MHz and the search leaves 100 MHz on the flat top of band 11, so the
       relock after the dropout takes 29.85 us (design note on the model bench at the kit's skewed corners and at
       the crossings). These stand on the pending list as well.
     - bandwidth and margin rows at every sign-off corner; ``make trim-table`` over nine corners;
       ``make process-corners`` and ``make crossings`` run the model bench.
   * - R29
     - The loop at sf locked with 62.7 ps of static error.
     - blocks lock at the skewed corners
     - Open, taken after the logic's flow.
     - none yet
   * - R30
     - A 2 ns step drove vtune to 0.06 V and slipped a cycle, and the model has neither the pump's compliance nor
       vtune's limits.
     - risks relock_dropout
     - Open, taken after the logic's flow.
     - none yet
   * - R31
     - At ff, 125 C, 1.71 V the loop's start deck needed gmin stepping.
     - degrades the crossings
     - The start state keeps the kit cells' inner nodes pinned, among them the detector's flip-flop latches, which
       Newton's method had to find from zero (design note on the loop's start at the hot crossing). The start
       then converges directly at the hot crossing, tt, ss and ff.
     - ``benches/dev/loop_start_check.py`` at the four corners, and the loop bench once at the hot crossing, which
       converged through its closed loop and then found that the CML divider does not divide there. The divider's
       latches were mended for that crossing (design note on the CML divider balanced at the hot crossing), the
       divider bench divides at every corner and crossing, and the loop bench stops when the held run's divided
       clock does not rise once a reference period.
   * - R32
     - ``pm_min_deg`` taken as the largest margin, ``gain_ratio`` printed as its inverse and ``c1_slope_mv_us``
       scaled 1000 times too small each left every test passing.
     - blocks the evidence of phase_margin and loop_gain_ratio
     - The worst-of figures come from one function that the model bench calls, and the loop's analysis is tested
       on a synthetic run at a loop gain of 1.2 with C1 falling 2.4 mV/us (design note on the model bench's code
       tests).
     - ``test_model_bench_worst_figures``, ``test_loop_gain_ratio_of_a_known_run`` and
       ``test_c1_slope_of_a_known_ramp``, each failing under its edit.
   * - R33
     - The lock error is read while C1 still moves 7.7 mV/us at tt.
     - costs margin on lock_typical
     - Open, taken after the logic's flow.
     - none yet
   * - R34
     - The loop-gain ratio read 1.171 at tt, 97.5 MHz and 1.154 at fs.
     - degrades bandwidth_max and phase_margin off CI's lock points
     - Open, taken after the logic's flow.
     - none yet
   * - R35
     - The duty is read at the crossings of clk_p minus clk_n, which two identical halves hold at 50.0%.
     - minor (stretch row)
     - Open, taken after the logic's flow.
     - none yet
   * - R36
     - Rows met in the sign-off run of ae91b87 (lock_corners at ss, loop_gain_ratio, probe_offset at tt and ff)
       stood on the pending list after the run of 64fc159.
     - blocks the sign-off
     - Open. The loop's rest state takes the varactor bias dividers' DC level, and probe_offset reads +0.182% at
       tt and +0.196% at ff, but +0.261% at ss. lock_corners holds again at tt, ss and ff (10.0, 10.2 and 2.3 ps)
       since the running loop decks leave device bypass off (R46). loop_gain_ratio still misses (1.153, 1.111 and
       1.234), and its cause is not found.
     - the loop bench at tt, ss, ff and sf on c229b75 (design note on the loop's rows at every corner), and at
       tt, ss and ff on cecfbca (design note on device bypass in the loop decks)
   * - R37
     - The oscillator's current at twice the carrier was thought to move the pump's zero-charge point by about 20 ps
       at ss.
     - blocks lock_corners at ss and pump_static_offset
     - The pump bench and the loop's charge runs draw the current measured from the oscillator at that corner. It is
       0.90 mA peak at ss and moves the offset by about +1 ps; R3 raised tenfold left that unchanged (attempt 1,
       not taken). The charge decks' 50 ps step had overstated the charge slope by 5%. The loop's offset at ss
       came from device bypass in the loop decks (R46).
     - the pump bench at ss on e52bf72 and ``benches/dev/filter_carrier.py`` (design note on the oscillator's current
       at twice the carrier, at the pump)
   * - R38
     - One mismatch sample at tt locks with 21.2 ps.
     - degrades lock_corners and the spur in silicon
     - Open. ``make mismatch`` runs two samples at tt with seed 7; they read 25.9 and 11.9 ps. The main pump was not
       resized yet.
     - ``make mismatch`` on c229b75
   * - R39
     - At ss, -40 C, 1.71 V the search picks a band that reaches the target only on its flat top.
     - blocks the time rows at the cold crossing
     - Open, taken with the logic's flow.
     - none yet
   * - R40
     - The varactor bias divider passes the supply above 177 kHz, and the regulator's noise is missing from the
       jitter estimate.
     - degrades supply_spur
     - Open. A second pole and the regulator's noise in the noise bench are on branch work-vba, not merged, because
       no oscillator or loop bench has run with them.
     - none yet
   * - R41
     - The drawn bank's Q depends on wiring that capacitance-only extraction cannot see.
     - degrades bank_quality
     - Open, taken with the datasheet.
     - none yet
   * - R42
     - A manual band written during a search is taken as the search's result.
     - degrades the calibration's status
     - Open, taken with the logic's flow.
     - none yet
   * - R43
     - Some logic bench checks cannot fail.
     - degrades the logic rows' evidence
     - Open, taken with the logic's flow.
     - none yet
   * - R44
     - Five one-line edits of bench and model code passed every test.
     - degrades the evidence of the -3 dB bandwidth, the division check and the trim table
     - Tests with known answers: the open-loop angle against its summed factors at 2 and 12.5 MHz, one missing
       divided edge, five empty kick slots with one jump, a stub corner that pulls the trim code, and a 3% misfit at
       one frequency.
     - ``test_open_loop_phase_is_the_sum_of_its_factors``, ``test_loop_division_check_finds_one_missing_edge``,
       ``test_one_jump_among_five_empty_slots_is_judged_by_the_largest``,
       ``test_table_holds_the_signoff_corners_against_another`` and ``test_filter_fit_rejects_a_three_percent_miss``,
       each failing under its edit in a scratch copy
   * - R45
     - The sign-off run leaves little room for the faults.
     - risks every landing
     - Open. The coil fault reruns the coil_q deck, the pump fault the crossover bench (6.3 to 6.5 CPU minutes a
       corner); both took 264 s in the run of 55c4ea9. That run took 84.1 minutes, but the same benches took 113.1
       on 1bc99ec and 110.4 at the landing of b93bdea, over 90.
     - the landing's CI time in the README
   * - R46
     - Device bypass in the loop decks froze the pump's cascode tails between pulses; ss locked 38 ps off.
     - blocks lock_corners
     - Held and closed loop decks run without bypass.
     - loop bench on cecfbca (design note on device bypass in the loop decks)
   * - R47
     - A count can read one more, so the search can end a band below, beyond its trim.
     - blocks search_bandwidth_min (ss), search_bandwidth_max (ff)
     - Open; every outcome judged; three attempts failed.
     - run of 1bc99ec; design note on the band search's outcomes
   * - R48
     - The bank's npc enclosed each one-finger gate contact by 0.09 um, against licon.15's 0.1 um.
     - breaks a kit rule that the sign-off decks do not flag
     - Closed. The npc box follows the contacts; an own rule script checks licon.15 on the drawn bank.
     - ``tests/test_layout_rules.py`` (0 markers on 216 poly contacts, 4 on a case at 0.09 um); bank run of 1126ef1
