# 3.68 GHz, 4.5% above the top band's centre: the search ends on 1111 with the error set
kind = "search"
reference_mhz = 115.0
reference_duty = 0.4
start_phases = [0.0, 0.5]
calibration_error = true
