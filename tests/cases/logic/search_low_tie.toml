# Low end of the range with 0000 at exactly 254 counts and 0001 at 258, both 2 from the target, so
# the tie keeps 0000
kind = "search"
reference_mhz = 90.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {0 = 254, 1 = 258}
expected_band = 0
calibration_error = false
expected_windows = 5
