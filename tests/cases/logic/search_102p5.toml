# Highest reference of the range
kind = "search"
reference_mhz = 102.5
reference_duty = 0.4
start_phases = [0.0, 0.6]
calibration_error = false
