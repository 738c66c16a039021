// FOGEL control logic
module fogel_logic
  import fogel_logic_pkg::*;
(
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic       early,

  // register port, synchronous to ref_clk
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  // analog controls
  output logic       bias_en,
  output logic       osc_en,
  output logic       mode,
  output logic [2:0] bank,
  output logic [3:0] trim,
  output logic       preset,
  output logic       hold,
  output logic       lock
);

  logic ref_rst_n;
  logic div_rst_n;
  logic [GRAY_WIDTH-1:0] gray;
  logic [GRAY_WIDTH-1:0] div_count;
  logic early_sync;
  logic hold_sync;

  logic enable;
  logic manual;
  logic start_request;
  logic monitor_enable;
  logic [3:0] manual_band;
  logic [7:0] tolerance;
  logic [63:0] trim_table;

  logic search_start;
  logic search_busy;
  logic search_done;
  logic [3:0] search_code;
  logic cal_error;
  logic cal_done;
  logic tracking;
  logic loss;
  logic monitor_restart;
  logic monitor_flag;
  logic monitor_valid;
  logic [10:0] monitor_count;
  logic [3:0] band;

  // resets, one for each clock
  fogel_reset_sync ref_reset (
    .clk(ref_clk),
    .rst_n(rst_n),
    .rst_n_sync(ref_rst_n)
  );

  fogel_reset_sync div_reset (
    .clk(div_clk),
    .rst_n(rst_n),
    .rst_n_sync(div_rst_n)
  );

  // divided-clock count, seen from the reference domain
  fogel_gray_counter #(.WIDTH(GRAY_WIDTH)) counter (
    .div_clk(div_clk),
    .rst_n(div_rst_n),
    .gray(gray)
  );

  fogel_gray_sampler #(.WIDTH(GRAY_WIDTH)) sampler (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .gray(gray),
    .count(div_count)
  );

  // dropout watchdog on the divided clock
  fogel_watchdog watchdog (
    .ref_clk(ref_clk),
    .ref_rst_n(ref_rst_n),
    .div_clk(div_clk),
    .div_rst_n(div_rst_n),
    .hold(hold)
  );

  // asynchronous flags into the reference domain
  fogel_sync #(.WIDTH(2)) flags (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .in({early, hold}),
    .out({early_sync, hold_sync})
  );

  fogel_regs regs (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .lock(lock),
    .loss(loss),
    .cal_done(cal_done),
    .cal_error(cal_error),
    .monitor_flag(monitor_flag),
    .search_busy(search_busy),
    .band(band),
    .trim(trim),
    .monitor_count(monitor_count),
    .enable(enable),
    .manual(manual),
    .start_search(start_request),
    .monitor_enable(monitor_enable),
    .manual_band(manual_band),
    .tolerance(tolerance),
    .trim_table(trim_table)
  );

  fogel_sequencer sequencer (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(enable),
    .manual(manual),
    .start_request(start_request),
    .lock(lock),
    .monitor_flag(monitor_flag),
    .monitor_valid(monitor_valid),
    .search_done(search_done),
    .search_start(search_start),
    .bias_en(bias_en),
    .osc_en(osc_en),
    .preset(preset),
    .tracking(tracking),
    .monitor_restart(monitor_restart),
    .cal_done(cal_done)
  );

  fogel_search search (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .start(search_start),
    .div_count(div_count),
    .busy(search_busy),
    .done(search_done),
    .code(search_code),
    .cal_error(cal_error)
  );

  fogel_lock_detect lock_detect (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(tracking),
    .early(early_sync),
    .lock(lock),
    .loss(loss)
  );

  fogel_monitor monitor (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(monitor_enable && osc_en),
    .restart(monitor_restart),
    .hold(hold_sync),
    .div_count(div_count),
    .tolerance(tolerance),
    .count(monitor_count),
    .flag(monitor_flag),
    .valid(monitor_valid)
  );

  // band in use and its pump trim
  assign band = manual ? manual_band : search_code;
  assign mode = band[3];
  assign bank = band[2:0];

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      trim <= fogel_pkg::TRIM_RESET[3:0];
    end else begin
      trim <= trim_table[4*band +: 4];
    end
  end

endmodule
