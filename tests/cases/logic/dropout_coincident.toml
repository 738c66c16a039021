# The 2 us dropout in lock, 5 ns high, with edges that meet on the same picosecond delivered in
# both orders instead of 1 ps apart
kind = "dropout"
reference_mhz = 100.0
reference_duty = 0.5
start_phases = [0.3]
coincident = ["reference_first", "divided_first", "mixed"]
at_us = 17.0
length_us = 2.0
resume_phase = 0.5
