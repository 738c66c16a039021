# A 2 us reference dropout that resumes on the old edge grid. The pump runs for the two divided
# cycles before hold rises, which moves vtune enough that lock can be lost, and it must return
# without a new search
kind = "dropout"
reference_mhz = 101.2
reference_duty = 0.4
start_phases = [0.7]
at_us = 17.0
length_us = 2.0
resume_phase = 0.0
loses_lock = false
