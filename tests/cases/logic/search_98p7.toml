# Between the low end and the middle
kind = "search"
reference_mhz = 98.7
reference_duty = 0.4
start_phases = [0.0, 0.6]
calibration_error = false
