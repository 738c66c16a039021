# Target in the middle of the range, near band 8
kind = "search"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
calibration_error = false
