// Gray counter sampled in the reference domain
module fogel_gray_sampler #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary;

  fogel_sync #(.WIDTH(WIDTH)) sync (
    .clk(clk),
    .rst_n(rst_n),
    .in(gray),
    .out(gray_sync)
  );

  // convert to binary
  always_comb begin
    binary[WIDTH-1] = gray_sync[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) begin
      binary[i] = binary[i+1] ^ gray_sync[i];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
    end else begin
      count <= binary;
    end
  end

endmodule
