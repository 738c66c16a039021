// Register port
module fogel_regs
  import fogel_logic_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  // status
  input  logic        lock,
  input  logic        loss,
  input  logic        cal_done,
  input  logic        cal_error,
  input  logic        monitor_flag,
  input  logic        search_busy,
  input  logic [3:0]  band,
  input  logic [3:0]  trim,
  input  logic [10:0] monitor_count,

  // control
  output logic        enable,
  output logic        manual,
  output logic        start_search,
  output logic        monitor_enable,
  output logic [3:0]  manual_band,
  output logic [7:0]  tolerance,
  output logic [63:0] trim_table
);

  logic loss_sticky;
  logic [2:0] monitor_high;
  logic [7:0] read_value;
  logic write_ctrl;

  assign write_ctrl = reg_we && reg_addr == ADDR_CTRL;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b1;
      manual <= 1'b0;
      start_search <= 1'b0;
      monitor_enable <= 1'b1;
      manual_band <= 4'd0;
      tolerance <= TOLERANCE_RESET;
      trim_table <= fogel_pkg::TRIM_RESET;
    end else begin
      start_search <= write_ctrl && reg_wdata[2];
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            enable <= reg_wdata[0];
            manual <= reg_wdata[1];
            monitor_enable <= reg_wdata[4];
          end
          ADDR_BAND: manual_band <= reg_wdata[3:0];
          ADDR_TOLERANCE: tolerance <= reg_wdata;
          default: begin
            // two bands a byte from 0x8, the even band in the low nibble
            if (reg_addr[3]) begin
              trim_table[8*reg_addr[2:0] +: 8] <= reg_wdata;
            end
          end
        endcase
      end
    end
  end

  // sticky loss of lock, cleared by a CTRL write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loss_sticky <= 1'b0;
    end else if (loss) begin
      loss_sticky <= 1'b1;
    end else if (write_ctrl && reg_wdata[3]) begin
      loss_sticky <= 1'b0;
    end
  end

  // read data
  always_comb begin
    case (reg_addr)
      ADDR_CTRL: read_value = {3'd0, monitor_enable, 2'd0, manual, enable};
      ADDR_STATUS: read_value = {2'd0, search_busy, monitor_flag, cal_error, cal_done, loss_sticky, lock};
      ADDR_BAND: read_value = {4'd0, band};
      ADDR_TRIM: read_value = {4'd0, trim};
      ADDR_MONITOR_LOW: read_value = monitor_count[7:0];
      ADDR_MONITOR_HIGH: read_value = {5'd0, monitor_high};
      ADDR_TOLERANCE: read_value = tolerance;
      default: read_value = reg_addr[3] ? trim_table[8*reg_addr[2:0] +: 8] : 8'd0;
    endcase
  end

  // The high byte is copied when the low byte is read, so that a window ending between the
  // two reads cannot tear the count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= 8'd0;
      monitor_high <= 3'd0;
    end else begin
      reg_rdata <= read_value;
      if (reg_addr == ADDR_MONITOR_LOW) begin
        monitor_high <= monitor_count[10:8];
      end
    end
  end

endmodule
