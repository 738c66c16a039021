# A 2 us reference dropout in lock that resumes half a period late, so lock is lost and must
# return without a new search
kind = "dropout"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.3]
at_us = 17.0
length_us = 2.0
resume_phase = 0.5
