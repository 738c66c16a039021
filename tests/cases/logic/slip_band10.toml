# Band 10 held by the register port runs about 0.4% fast at the pump's floor, so the phase error
# crosses the 1 ns lock window in about 25 reference cycles, fewer than the 64 that lock needs
kind = "slip"
reference_mhz = 100.0
reference_duty = 0.4
start_phases = [0.0]
band = 10
cycles = 2500
