# Every register after lock, writes to TOLERANCE and the trim table, and a search started by CTRL
kind = "registers"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.1]
