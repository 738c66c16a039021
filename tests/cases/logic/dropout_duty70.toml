# The 2 us dropout resuming half a period late, with the reference 7 ns high, so the watchdog's
# falling edge comes 3 ns before the next rising edge
kind = "dropout"
reference_mhz = 100.0
reference_duty = 0.7
start_phases = [0.3]
at_us = 17.0
length_us = 2.0
resume_phase = 0.5
