# High end of the range with 1110 placed at exactly 255 counts and 1111 at 258, so 1110 misses by 1
# against 2 and is kept
kind = "search"
reference_mhz = 109.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {14 = 255, 15 = 258}
expected_band = 14
calibration_error = false
