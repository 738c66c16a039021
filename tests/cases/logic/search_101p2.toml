# Between the middle and the high end
kind = "search"
reference_mhz = 101.2
reference_duty = 0.4
start_phases = [0.0, 0.6]
calibration_error = false
