# High end of the range with 1110 placed at exactly 253 counts and 1111 at 258. The search ends on
# 1110, and 1111, its last trial, misses by 2 against 3 and is taken
kind = "search"
reference_mhz = 109.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {14 = 253, 15 = 258}
expected_band = 15
calibration_error = false
