// Lock and loss-of-lock detector
module fogel_lock_detect
  import fogel_logic_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic early,
  output logic lock,
  output logic loss
);

  logic [6:0] quiet;
  logic [2:0] late;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      loss <= 1'b0;
      quiet <= 7'd0;
      late <= 3'd0;
    end else begin
      loss <= 1'b0;
      if (!enable) begin
        lock <= 1'b0;
        quiet <= 7'd0;
        late <= 3'd0;
      end else if (!lock) begin
        // declare lock after consecutive cycles without early
        if (early) begin
          quiet <= 7'd0;
        end else if (quiet == 7'(LOCK_CYCLES - 1)) begin
          lock <= 1'b1;
          quiet <= 7'd0;
          late <= 3'd0;
        end else begin
          quiet <= quiet + 7'd1;
        end
      end else begin
        // lose it after consecutive cycles with early
        if (!early) begin
          late <= 3'd0;
        end else if (late == 3'(LOSS_CYCLES - 1)) begin
          lock <= 1'b0;
          loss <= 1'b1;
          late <= 3'd0;
        end else begin
          late <= late + 3'd1;
        end
      end
    end
  end

endmodule
