# Open loop at exactly 32 times the reference, 5 ns high, and a 2 us dropout resuming half a period
# late, so every falling reference edge after it meets a divided edge. Hold must fall 25 ns after
# the return, on the third divided edge after its first rising edge, in every order, and must not
# rise again, even in mixed order. Every valid window must count exactly 1024 (1023 to 1025 in
# mixed order before the dropout, while the rising edges meet the divided edges)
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
