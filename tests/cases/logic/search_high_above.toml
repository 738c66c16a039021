# High end of the range with 1110 placed at exactly 254 counts and 1111 at 257. The search ends on
# 1110, and 1111, its last trial, misses by 1 against 2 and is taken
kind = "search"
reference_mhz = 109.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {14 = 254, 15 = 257}
expected_band = 15
calibration_error = false
