# Reset asserted during the third trial of the search
kind = "reset"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.4]
at_us = 7.0
