# Oscillator open loop at exactly 32 times the reference and started in phase, so every divided
# edge falls on a rising reference edge. In a fixed order both ends of a window see their coincident
# edge the same way, so every count must be exactly 1024 and one count off is a failure. In mixed
# order the two ends can differ, so 1023 to 1025 is right, and the quantization of one allows it
kind = "monitor"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0]
coincident = ["together", "reference_first", "divided_first", "mixed"]
coincident_rising_min = 3000
band = 8
error_percent = 0
flagged = false
windows = 3
exact_counts = true
