// Register block
module registers (
  input  logic       clk_logic,
  input  logic       reset_n,
  input  logic [2:0] addr,
  // The upper data bits have no register behind them
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       write,
  output logic [7:0] rdata,
  input  logic       locked,
  input  logic       lost_event,
  input  logic       cal_fail,
  input  logic [3:0] state,
  input  logic [4:0] band_result,
  input  logic [3:0] trim_result,
  output logic       enable,
  output logic       tail_select,
  output logic       auto_relock,
  output logic       manual,
  output logic [4:0] band_set,
  output logic [3:0] trim_set,
  output logic [3:0] trim_switched,
  output logic [3:0] trim_constant
);

  localparam logic [2:0] CTRL       = 3'd0;
  localparam logic [2:0] BAND_SET   = 3'd1;
  localparam logic [2:0] TRIM_SET   = 3'd2;
  localparam logic [2:0] TRIM_SW    = 3'd3;
  localparam logic [2:0] TRIM_CONST = 3'd4;
  localparam logic [2:0] STATUS     = 3'd5;
  localparam logic [2:0] BAND       = 3'd6;
  localparam logic [2:0] TRIM       = 3'd7;

  logic       lost;
  logic [7:0] read_value;

  // Write the control registers
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      enable        <= 1'b1;
      tail_select   <= 1'b0;
      auto_relock   <= 1'b1;
      manual        <= 1'b0;
      band_set      <= 5'd16;
      trim_set      <= 4'd8;
      trim_switched <= 4'd3;
      trim_constant <= 4'd4;
      lost          <= 1'b0;
    end else begin
      if (write) begin
        case (addr)
          CTRL: begin
            enable      <= wdata[0];
            tail_select <= wdata[1];
            auto_relock <= wdata[2];
            manual      <= wdata[3];
          end
          BAND_SET:   band_set      <= wdata[4:0];
          TRIM_SET:   trim_set      <= wdata[3:0];
          TRIM_SW:    trim_switched <= wdata[3:0];
          TRIM_CONST: trim_constant <= wdata[3:0];
          default: ;
        endcase
      end

      // Hold lost until a one is written to it
      if (lost_event)
        lost <= 1'b1;
      else if (write && addr == STATUS && wdata[1])
        lost <= 1'b0;
    end
  end

  // Read back one cycle after the address
  always_comb begin
    case (addr)
      CTRL:       read_value = {4'd0, manual, auto_relock, tail_select, enable};
      BAND_SET:   read_value = {3'd0, band_set};
      TRIM_SET:   read_value = {4'd0, trim_set};
      TRIM_SW:    read_value = {4'd0, trim_switched};
      TRIM_CONST: read_value = {4'd0, trim_constant};
      STATUS:     read_value = {state, 1'b0, cal_fail, lost, locked};
      BAND:       read_value = {3'd0, band_result};
      TRIM:       read_value = {4'd0, trim_result};
    endcase
  end

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n)
      rdata <= '0;
    else
      rdata <= read_value;
  end

endmodule
