# Highest reference of the range
kind = "search"
reference_mhz = 102.5
start_phases = [0.0, 0.6]
calibration_error = false
