# Band 8 counts 258.3 and is not kept, so a correct search ends on band 7 at 253.8 counts,
# 2 to 3 counts from the target, and must leave the calibration error clear
kind = "search"
reference_mhz = 99.30
reference_duty = 0.4
start_phases = [0.0, 0.3, 0.6, 0.85]
calibration_error = false
