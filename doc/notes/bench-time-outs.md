# Bench time-outs in a crowded sign-off run

A `signoff run signoff/fogel.toml` of commit 96ca227, started at 21:00 in a working tree with six other
development runs finishing beside it, was stopped after 43 minutes. By then the model bench had passed its 30
minute time-out at every corner while it measured the 100 MHz lock point, so it gave no figure, and the
oscillator bench was 40 minutes into its 45. The loop bench had not started, because signoff runs the benches
of every corner side by side and the pump's six mismatch samples were still running.

A bench's `minutes` in signoff is wall time, and the CPU time of these benches (osc about 36 minutes, model
about 20, pump about 13 a corner) stretches to one and a half or two times that when every bench of every
corner runs at once on 8 cores. The time-outs are now about twice a crowded run's wall time: osc 90, model 60,
pump 60, loop 150 and logic 20 minutes. No limit of the specification changed.
