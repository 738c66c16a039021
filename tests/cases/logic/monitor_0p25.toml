# Oscillator open loop at 0.25% from 32 times the reference, band 8 held by the register port
kind = "monitor"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0, 0.25, 0.5, 0.75]
band = 8
error_percent = 0.25
flagged = false
windows = 3
