// Reference dropout watchdog
module fogel_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  output logic hold
);

  logic rise_toggle;
  logic fall_toggle;
  logic [1:0] toggle_sync;
  logic [1:0] toggle_seen;
  logic [1:0] missed;
  logic [1:0] missed_next;

  // Toggle on both reference edges. In lock the rising edges of both clocks coincide, and a
  // sample taken on a coincident edge can resolve either way on each cycle and so hide a change.
  // The falling toggle is then clean, and the rising one is clean where a falling edge sits on
  // the divided edges instead (a 50% reference resuming half a period late after a dropout).
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      rise_toggle <= 1'b0;
    end else begin
      rise_toggle <= !rise_toggle;
    end
  end

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      fall_toggle <= 1'b0;
    end else begin
      fall_toggle <= !fall_toggle;
    end
  end

  // two independent single-bit synchronizers
  fogel_sync #(.WIDTH(2)) sync (
    .clk(div_clk),
    .rst_n(div_rst_n),
    .in({rise_toggle, fall_toggle}),
    .out(toggle_sync)
  );

  // count divided cycles without a change of either toggle
  always_comb begin
    if (toggle_sync != toggle_seen) begin
      missed_next = 2'd0;
    end else if (missed != 2'd3) begin
      missed_next = missed + 2'd1;
    end else begin
      missed_next = missed;
    end
  end

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_seen <= 2'b00;
      missed <= 2'd0;
      hold <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      missed <= missed_next;
      hold <= missed_next >= 2'd2;
    end
  end

endmodule
