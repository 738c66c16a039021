# Open loop at exactly 32 times the reference, 5 ns high, and a 2 us dropout resuming half a period
# late, so every falling reference edge after it falls on a divided edge. Hold must fall on the
# third divided edge that samples the first falling edge, which is the coincident one only when
# it arrives after the fall, and every valid window must count exactly 1024 (1023 to 1025 in mixed
# order before the dropout)
kind = "watchdog"
reference_mhz = 100.0
reference_duty = 0.5
start_phases = [0.0]
coincident = ["together", "reference_first", "divided_first", "mixed"]
coincident_rising_min = 1000
coincident_falling_min = 1000
band = 8
error_percent = 0
at_us = 17.0
length_us = 2.0
resume_phase = 0.5
exact_counts = true
