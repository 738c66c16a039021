# A 0.5% reference step in lock that stays in band: relock without a new search
kind = "step"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.2]
at_us = 17.0
step_percent = 0.5
