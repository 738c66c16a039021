# Band 7 counts 253.8 and band 8 counts 258.3, so both lie 2 to 3 counts from the target. The
# window's phase decides which one the nearest rule takes, and the calibration error must stay clear
kind = "search"
reference_mhz = 99.30
reference_duty = 0.4
start_phases = [0.0, 0.3, 0.6, 0.85]
calibration_error = false
