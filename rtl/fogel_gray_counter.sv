// Divided-clock Gray counter
module fogel_gray_counter #(
  parameter int WIDTH = 12
) (
  input  logic             div_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  // Register the Gray code itself, so that exactly one bit changes at each edge.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
