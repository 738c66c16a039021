# Pump bench settling and time step

The `pump` bench drives the kit-cell detector from 50 ohm sources with 100 ps edges, and the detector drives the pump into the loop filter, which starts settled at the vtune under test. A 0 V source between pump and filter reads the current. The pump's bias input takes an ideal 20 uA, as in the oscillator bench. The varactors' load on vtune is left out, which leaves the ripple at most about 1.4 dB higher than with them. The band, the lock vtune and Kvco come from the transistor oscillator in the same run, at 100 MHz only.

## Failure

The first charge runs of the `pump` bench stopped at tt with "Timestep too small" 25 ps after a reference edge (vtune 0.4 V, +25 ps error), with the default tolerances and a 10 ps largest step. A 5 ps largest step or reltol 1e-4 both ran through. The charge of one cycle also moved by several fC from one cycle to the next at a fixed error. In a 16-cycle run at tt and zero error it went 52, 25, 8.6, 1.0, -3.6 and -6.4 fC over the first six cycles and was still moving by 0.4 fC a cycle after 150 ns. The start state from the operating point leaves the out-side cascode sources of the pump far from where they sit between pulses (uco 0.96 V, dco 0.79 V), and the replica servo and the dump follower then take about 100 ns to recover from the first pulses. After a change of error the charge also kept moving for several cycles, which read as a charge gain of 0.77 to 0.87 for 0.1 ns with one settling cycle and 0.92 to 1.01 with four (tt, vtune 0.77 V, code 7).

## Fix

The charge decks run with reltol 1e-4, which the fC-level charges need anyway, and a 50 ps largest step, which moved the per-cycle charge by at most 0.6 fC against a 10 ps step and halved the CPU time. Each deck runs 20 reference cycles at its first error before any measurement, three cycles after each change of error in the offset sweeps and four in the gain run, then measures one cycle. One charge run takes about 1.75 s of CPU for each reference cycle.
