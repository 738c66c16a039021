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
