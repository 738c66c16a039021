// Start-up sequencer
module fogel_sequencer
  import fogel_logic_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       start_request,
  input  logic       lock,
  input  logic       monitor_flag,
  input  logic       monitor_valid,
  input  logic       search_done,
  output logic       search_start,
  output logic       bias_en,
  output logic       osc_en,
  output logic       preset,
  output logic       tracking,
  output logic       monitor_restart,
  output logic       cal_done
);

  typedef enum logic [2:0] {
    IDLE,
    BIAS,
    OSC,
    SEARCH,
    TRIM,
    TRACK
  } state_t;

  state_t state;
  logic [10:0] timer;
  logic wait_over;

  assign wait_over = timer == 11'(RELOCK_WAIT - 1);
  assign bias_en = state != IDLE;
  assign osc_en = state != IDLE && state != BIAS;
  assign preset = state != TRACK;
  assign tracking = state == TRACK;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= 11'd0;
      search_start <= 1'b0;
      monitor_restart <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      search_start <= 1'b0;
      monitor_restart <= 1'b0;
      if (!enable) begin
        state <= IDLE;
        timer <= 11'd0;
      end else begin
        case (state)
          IDLE: begin
            state <= BIAS;
            timer <= 11'd0;
          end

          BIAS: begin
            if (timer == 11'(BIAS_CYCLES - 1)) begin
              state <= OSC;
              timer <= 11'd0;
            end else begin
              timer <= timer + 11'd1;
            end
          end

          OSC: begin
            if (timer == 11'(OSC_CYCLES - 1)) begin
              timer <= 11'd0;
              if (manual) begin
                state <= TRIM;
              end else begin
                state <= SEARCH;
                search_start <= 1'b1;
                cal_done <= 1'b0;
              end
            end else begin
              timer <= timer + 11'd1;
            end
          end

          // vtune stays preset while the search counts
          SEARCH: begin
            if (search_done) begin
              state <= TRIM;
              cal_done <= 1'b1;
            end
          end

          // the trim register follows the band, so give it a cycle before closing the loop
          TRIM: begin
            state <= TRACK;
            timer <= 11'd0;
            monitor_restart <= 1'b1;
          end

          // A loss of lock starts no search by itself. After the wait only the monitor's
          // flag, or a register write, starts one.
          TRACK: begin
            if (start_request && !manual) begin
              state <= SEARCH;
              search_start <= 1'b1;
              cal_done <= 1'b0;
            end else if (lock) begin
              timer <= 11'd0;
            end else if (wait_over) begin
              timer <= 11'd0;
              if (monitor_valid && monitor_flag && !manual) begin
                state <= SEARCH;
                search_start <= 1'b1;
                cal_done <= 1'b0;
              end
            end else begin
              timer <= timer + 11'd1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
