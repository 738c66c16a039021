# Mode switch too slow at ss

After the gate lines got their decoupling MIMs (1.2 pF on each mode line), bands 8 to 11 at ss read 0.33 to 0.38% low after the switch from mode 0 to mode 1, and the bench counted four mode errors. The mode inverters (W=4 and W=8) took about 4 ns to move the 1.5 pF lines at 125 C, and the tank's common mode was still settling 12 ns into the run.

The two mode inverters are now twice as wide (W=8 and W=16), and the switched runs keep their 6 ns window from 14 to 20 ns. The bank bit lines were left as they are because they are set once before lock.
