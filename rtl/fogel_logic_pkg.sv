// Logic constants
package fogel_logic_pkg;

  // start-up sequence, in reference cycles
  localparam int BIAS_CYCLES = 64;
  localparam int OSC_CYCLES = 128;
  localparam int GUARD_CYCLES = 8;
  localparam int RELOCK_WAIT = 2000;

  // divided-clock counter
  localparam int GRAY_WIDTH = 12;

  // band search over 256 reference cycles, target count 256
  localparam int SEARCH_WINDOW = 256;
  localparam int SEARCH_TARGET = 256;

  // A trial bit is kept when its count is at most the target, so the binary search ends
  // just below the crossing. The code above it was counted as a trial, and the search
  // ends on whichever of the two counts nearer the target, the lower on a tie.

  // A correct search ends within half a band step and one count of the target, about
  // 2.7 counts, so a miss of 4 or more is an error.
  localparam int CAL_MISS = 4;

  // lock detector, in reference cycles
  localparam int LOCK_CYCLES = 64;
  localparam int LOSS_CYCLES = 4;

  // frequency monitor
  localparam int MONITOR_WINDOW = 1024;
  localparam int MONITOR_TARGET = 1024;
  localparam logic [7:0] TOLERANCE_RESET = 8'd6;

  // register addresses
  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_BAND = 4'h2;
  localparam logic [3:0] ADDR_TRIM = 4'h3;
  localparam logic [3:0] ADDR_MONITOR_LOW = 4'h4;
  localparam logic [3:0] ADDR_MONITOR_HIGH = 4'h5;
  localparam logic [3:0] ADDR_TOLERANCE = 4'h6;

endpackage
