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

  // A trial bit is kept at 257 or less, and the search then ends on whichever of its
  // result and the code above it counts nearer the target, the lower on a tie. Keep the
  // limit one count above the target, because at 256 a 0001 reading 257 would cost 0000 a
  // fifth window. A count can read one more with the window's phase, so where a band's
  // count lies within one of this limit the search ends on that band or on the one below.
  localparam int SEARCH_KEEP_MAX = 257;

  // The nearer of the two counts misses the target by at most half their difference,
  // 3 counts for a band step of 4.5, so a miss of 4 or more is an error.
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
