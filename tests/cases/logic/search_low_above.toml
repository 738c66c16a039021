# Low end of the range with 0000 placed at exactly 253 counts and 0001 at 258. Every trial fails,
# so 0000 gets its fifth count, and 0001, counted as the last trial, misses by 2 against 3 and is taken
kind = "search"
reference_mhz = 90.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {0 = 253, 1 = 258}
expected_band = 1
calibration_error = false
expected_windows = 5
