# Low end of the range with 0000 placed at exactly 253 counts and 0001 at 257. A count of 257 keeps
# its trial bit, so the search ends on 0001 after four windows, without a fifth count of 0000
kind = "search"
reference_mhz = 90.0
reference_duty = 0.4
start_phases = [0.0, 0.6]
preset_counts = {0 = 253, 1 = 257}
expected_band = 1
calibration_error = false
expected_windows = 4
