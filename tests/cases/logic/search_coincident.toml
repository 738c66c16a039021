# Search with the oscillator open loop at exactly 32 times the reference and in phase, so every
# divided edge falls on a rising reference edge. In a fixed order each trial must count exactly 256,
# and in mixed order 255 to 257. Each keeps every bit, so the search ends on 1111 with the error
# clear, and the loop in phase must lock
kind = "search"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0]
coincident = ["together", "reference_first", "divided_first", "mixed"]
coincident_rising_min = 1000
open_loop_error_percent = 0
exact_counts = true
expected_band = 15
calibration_error = false
