Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the requirements
and the plan. They worked concrete cases through it by reading and arithmetic, with no circuit simulation, and
reported only faults they could show. The plan was fixed afterwards, and no limit was eased. A second reading
of the plan against the specification added cases 10 to 13, which were then checked by the shortest simulation
that shows each.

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
