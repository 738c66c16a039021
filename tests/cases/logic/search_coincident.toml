# Search with the oscillator open loop at exactly 32 times the reference and in phase, so every
# divided edge falls on a rising reference edge. In a fixed order each trial must count exactly 256
# and keep its bit, so the search ends on 1111. In mixed order a trial counts 255 to 257, and one at
# 257 clears its bit, so the band is not checked there. The error must stay clear, and the loop in
# phase must lock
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
