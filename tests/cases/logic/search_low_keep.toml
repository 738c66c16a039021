# Low end of the range with 0000 placed at exactly 255 counts and 0001 at 258, so 0000 misses by 1
# against 2 and is kept
kind = "search"
reference_mhz = 90.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {0 = 255, 1 = 258}
expected_band = 0
calibration_error = false
expected_windows = 5
