# Mode boundary with 0111 placed at exactly 253 counts and 1000 at 258. The search ends on 0111, and
# 1000, counted in the first window, misses by 2 against 3 and is taken
kind = "search"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {7 = 253, 8 = 258}
expected_band = 8
calibration_error = false
