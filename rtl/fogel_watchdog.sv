// Reference dropout watchdog
module fogel_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  output logic hold
);

  logic ref_toggle;
  logic toggle_sync;
  logic toggle_seen;
  logic [1:0] missed;
  logic [1:0] missed_next;

  // Toggle on the falling reference edge. In lock the rising edges of both clocks coincide,
  // so the divided clock then samples the toggle half a period away from its change.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_toggle <= 1'b0;
    end else begin
      ref_toggle <= !ref_toggle;
    end
  end

  fogel_sync sync (
    .clk(div_clk),
    .rst_n(div_rst_n),
    .in(ref_toggle),
    .out(toggle_sync)
  );

  // count divided cycles without a reference edge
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
      toggle_seen <= 1'b0;
      missed <= 2'd0;
      hold <= 1'b0;
    end else begin
      toggle_seen <= toggle_sync;
      missed <= missed_next;
      hold <= missed_next >= 2'd2;
    end
  end

endmodule
