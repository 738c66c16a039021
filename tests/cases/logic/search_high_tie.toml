# High end of the range with 1110 at exactly 254 counts and 1111 at 258, both 2 from the target, so
# the tie keeps 1110
kind = "search"
reference_mhz = 109.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {14 = 254, 15 = 258}
expected_band = 14
calibration_error = false
