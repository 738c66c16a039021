// Frequency monitor
module fogel_monitor
  import fogel_logic_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  restart,
  input  logic                  hold,
  input  logic [GRAY_WIDTH-1:0] div_count,
  input  logic [7:0]            tolerance,
  output logic [10:0]           count,
  output logic                  flag,
  output logic                  valid
);

  logic [9:0] timer;
  logic [GRAY_WIDTH-1:0] start_count;
  logic [GRAY_WIDTH-1:0] elapsed;
  logic [10:0] window_count;
  logic [10:0] miss;
  logic held;

  assign elapsed = div_count - start_count;
  assign window_count = elapsed > GRAY_WIDTH'(2047) ? 11'd2047 : elapsed[10:0];
  assign miss = window_count >= 11'(MONITOR_TARGET) ? window_count - 11'(MONITOR_TARGET)
                                                    : 11'(MONITOR_TARGET) - window_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer <= 10'd0;
      start_count <= '0;
      held <= 1'b0;
      count <= 11'd0;
      flag <= 1'b0;
      valid <= 1'b0;
    end else if (!enable || restart) begin
      timer <= 10'd0;
      start_count <= div_count;
      held <= 1'b0;
      flag <= 1'b0;
      valid <= 1'b0;
    end else if (timer == 10'(MONITOR_WINDOW - 1)) begin
      timer <= 10'd0;
      start_count <= div_count;
      held <= hold;

      // A dropout adds about 200 counts, so a window in which hold was raised is discarded.
      if (!held && !hold) begin
        count <= window_count;
        flag <= miss > {3'd0, tolerance};
        valid <= 1'b1;
      end
    end else begin
      timer <= timer + 10'd1;
      held <= held | hold;
    end
  end

endmodule
