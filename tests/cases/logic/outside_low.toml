# 2.752 GHz, 4.1% below the bottom band's centre: every trial is too fast, so 0000 gets a fifth
# count and the error is set, and the fast oscillator must never be declared locked
kind = "search"
reference_mhz = 86.0
reference_duty = 0.4
start_phases = [0.0, 0.5]
calibration_error = true
