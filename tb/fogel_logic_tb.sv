// Logic bench top
`timescale 1ns / 1ps

module fogel_logic_tb (
  input  logic        ref_in,
  input  logic        div_strobe,
  input  logic        rst_n,
  input  logic        early,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic [27:0] controls,
  output logic [44:0] counts
);

  logic ref_clk;
  logic div_clk = 1'b0;
  logic early_q = 1'b0;
  logic bias_en;
  logic osc_en;
  logic mode;
  logic [2:0] bank;
  logic [3:0] trim;
  logic preset;
  logic hold;
  logic lock;

  // The harness drives both reference edges, so a case sets the duty. Each change of the
  // divided strobe is one rising edge, and the divided clock falls by itself 4 ns later,
  // less than half its shortest period.
  assign ref_clk = ref_in;

  always @(div_strobe) begin
    div_clk = 1'b1;
    #4 div_clk = 1'b0;
  end

  // delay early by the lock window flip-flops' clock-to-output time
  always @(early) begin
    early_q <= #0.3 early;
  end

  fogel_logic dut (
    .ref_clk(ref_clk),
    .div_clk(div_clk),
    .rst_n(rst_n),
    .early(early_q),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .bias_en(bias_en),
    .osc_en(osc_en),
    .mode(mode),
    .bank(bank),
    .trim(trim),
    .preset(preset),
    .hold(hold),
    .lock(lock)
  );

  // outputs and the status that the checks follow, read once an edge
  assign controls = {dut.monitor_count, dut.monitor.timer == 10'd1023, dut.monitor_valid, dut.monitor_flag,
                     dut.search_busy, lock, hold, preset, trim, mode, bank, osc_en, bias_en};

  // every trial's count of the last search, the fifth in the top bits
  assign counts = {dut.search.counts[4], dut.search.counts[3], dut.search.counts[2], dut.search.counts[1],
                   dut.search.counts[0]};

endmodule
