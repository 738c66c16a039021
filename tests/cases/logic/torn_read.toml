# Oscillator open loop 0.05% slow, so the count alternates between 1023 (0x3ff) and 1024 (0x400)
# and a window end between the two reads changes the high byte
kind = "torn_read"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0]
band = 8
error_percent = -0.05
