# Band 11 held by the register port runs at least 1.8% fast at 100 MHz even with vtune at the
# pump's floor, so the divided clock slips a cycle about every 55 reference cycles
kind = "slip"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0]
band = 11
cycles = 2500
