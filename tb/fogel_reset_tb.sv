// Reset test
`timescale 1ns / 1ps

module fogel_reset_tb;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n;
  logic early = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic bias_en;
  logic osc_en;
  logic mode;
  logic [2:0] bank;
  logic [3:0] trim;
  logic preset;
  logic hold;
  logic lock;
  logic div_running = 1'b0;
  int unknowns = 0;
  int samples = 0;

  wire [23:0] outputs = {reg_rdata, bias_en, osc_en, mode, bank, trim, preset, hold, lock};

  fogel_logic dut (.*);

  always #5 ref_clk = !ref_clk;
  always #4.9 if (div_running) div_clk = !div_clk;

  task automatic sample(input string where);
    int count = 0;
    for (int i = 0; i < $bits(outputs); i++) begin
      if ($isunknown(outputs[i])) count++;
    end
    if (count != 0) $display("unknown output bits %0d %s: %b", count, where, outputs);
    unknowns += count;
    samples++;
  endtask

  initial begin
    // Assert reset before any clock edge, with the divided clock stopped as it is at power-up.
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 sample("with reset asserted and no clock edge yet");
    #40 sample("with reset asserted and the reference running");

    // release, then follow the outputs through start-up with the divided clock started late
    rst_n = 1'b1;
    repeat (100) begin
      @(negedge ref_clk) sample("after reset, reference only");
    end
    div_running = 1'b1;
    repeat (400) begin
      @(negedge ref_clk) sample("after reset, both clocks");
    end

    // reset again in mid-sequence
    #2 rst_n = 1'b0;
    #1 sample("with reset asserted again");
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (100) begin
      @(negedge ref_clk) sample("after the second reset");
    end

    $display("reset test: %0d samples of %0d output bits", samples, $bits(outputs));
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
