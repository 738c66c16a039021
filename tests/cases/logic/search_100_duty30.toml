# Search and lock at 100 MHz with the reference 3 ns high
kind = "search"
reference_mhz = 100.0
reference_duty = 0.3
start_phases = [0.0, 0.6]
calibration_error = false
