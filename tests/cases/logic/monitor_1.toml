# Oscillator open loop at 1% from 32 times the reference, band 8 held by the register port
kind = "monitor"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0, 0.25, 0.5, 0.75]
band = 8
error_percent = 1
flagged = true
windows = 3
