# The 2 us dropout resuming on the old edge grid at 101.2 MHz, with the reference 30% high
kind = "dropout"
reference_mhz = 101.2
reference_duty = 0.3
start_phases = [0.7]
at_us = 17.0
length_us = 2.0
resume_phase = 0.0
loses_lock = false
