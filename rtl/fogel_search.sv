// Binary band search
module fogel_search
  import fogel_logic_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic [GRAY_WIDTH-1:0] div_count,
  output logic                  busy,
  output logic                  done,
  output logic [3:0]            code,
  output logic                  cal_error
);

  // every trial's count, the fifth for 0000
  logic [8:0] counts [5];

  typedef enum logic [1:0] {
    IDLE,
    GUARD,
    COUNT,
    JUDGE
  } state_t;

  state_t state;
  logic [3:0] result;
  logic [2:0] step;
  logic [8:0] timer;
  logic [GRAY_WIDTH-1:0] start_count;
  logic [GRAY_WIDTH-1:0] elapsed;
  logic [8:0] window_count;
  logic [3:0] trial_bit;
  logic [2:0] own_step;
  logic [8:0] own_miss;
  logic [2:0] above_step;
  logic [8:0] above_miss;
  logic       take_above;
  logic [3:0] chosen;
  logic [8:0] miss;

  assign busy = state != IDLE;
  assign elapsed = div_count - start_count;
  assign window_count = elapsed > GRAY_WIDTH'(511) ? 9'd511 : elapsed[8:0];

  // trial bit of each step, and 0000 on the fifth
  always_comb begin
    case (step)
      3'd0: trial_bit = 4'b1000;
      3'd1: trial_bit = 4'b0100;
      3'd2: trial_bit = 4'b0010;
      3'd3: trial_bit = 4'b0001;
      default: trial_bit = 4'b0000;
    endcase
  end

  function automatic logic [8:0] distance(input logic [8:0] count);
    return count >= 9'(SEARCH_TARGET) ? count - 9'(SEARCH_TARGET) : 9'(SEARCH_TARGET) - count;
  endfunction

  // The result was counted at the step that set its lowest one bit.
  always_comb begin
    if (result[0]) begin
      own_step = 3'd3;
    end else if (result[1]) begin
      own_step = 3'd2;
    end else if (result[2]) begin
      own_step = 3'd1;
    end else if (result[3]) begin
      own_step = 3'd0;
    end else begin
      own_step = 3'd4;
    end
    own_miss = distance(counts[own_step]);
  end

  // The code above the result was the trial of the step at the result's lowest zero bit, and
  // that trial failed, so its count is already held and no further window is needed.
  always_comb begin
    if (!result[0]) begin
      above_step = 3'd3;
    end else if (!result[1]) begin
      above_step = 3'd2;
    end else if (!result[2]) begin
      above_step = 3'd1;
    end else begin
      above_step = 3'd0;
    end
    above_miss = distance(counts[above_step]);
  end

  // take the nearer of the two, the result on a tie and at 1111
  always_comb begin
    take_above = result != 4'hF && above_miss < own_miss;
    chosen = take_above ? result + 4'd1 : result;
    miss = take_above ? above_miss : own_miss;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      result <= 4'd0;
      code <= 4'd0;
      step <= 3'd0;
      timer <= 9'd0;
      start_count <= '0;
      done <= 1'b0;
      cal_error <= 1'b0;
      for (int i = 0; i < 5; i++) begin
        counts[i] <= 9'd0;
      end
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: begin
          if (start) begin
            state <= GUARD;
            result <= 4'd0;
            code <= 4'b1000;
            step <= 3'd0;
            timer <= 9'd0;
            cal_error <= 1'b0;
            for (int i = 0; i < 5; i++) begin
              counts[i] <= 9'd0;
            end
          end
        end

        // let the band settle after each code change
        GUARD: begin
          if (timer == 9'(GUARD_CYCLES - 1)) begin
            state <= COUNT;
            timer <= 9'd0;
            start_count <= div_count;
          end else begin
            timer <= timer + 9'd1;
          end
        end

        COUNT: begin
          if (timer == 9'(SEARCH_WINDOW - 1)) begin
            counts[step] <= window_count;
            timer <= 9'd0;

            // keep the trial bit when the count is at most one above the target
            if (step != 3'd4 && window_count <= 9'(SEARCH_KEEP_MAX)) begin
              result <= result | trial_bit;
            end
            if (step >= 3'd3) begin
              state <= JUDGE;
            end else begin
              state <= GUARD;
              step <= step + 3'd1;
              code <= (window_count <= 9'(SEARCH_KEEP_MAX) ? result | trial_bit : result) | (trial_bit >> 1);
            end
          end else begin
            timer <= timer + 9'd1;
          end
        end

        // count 0000 once more, or end on the nearer code, judged by its own count
        JUDGE: begin
          if (result == 4'd0 && step == 3'd3) begin
            state <= GUARD;
            step <= 3'd4;
            code <= 4'd0;
          end else begin
            state <= IDLE;
            done <= 1'b1;
            code <= chosen;
            cal_error <= miss >= 9'(CAL_MISS);
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
