// Band search by frequency count
module band_search #(
  parameter int TARGET = 512,
  parameter int REACH = 8
) (
  input  logic              clk_logic,
  input  logic              reset_n,
  input  logic              searching,
  input  logic              start,
  input  logic              count_done,
  input  logic [10:0]       count,
  output logic              count_start,
  output logic [4:0]        band_code,
  output logic              done,
  output logic              fail,
  output logic signed [5:0] trim_delta
);

  localparam logic [10:0] TARGET_COUNT = 11'(TARGET);

  logic              active;
  logic [2:0]        step;
  logic [4:0]        result;
  logic [4:0]        candidate;
  logic [10:0]       candidate_count;
  logic [10:0]       candidate_error;
  logic [10:0]       neighbour_error;
  logic [10:0]       chosen_count;
  logic signed [11:0] chosen_offset;
  logic signed [4:0] offset;
  // The table is written in integers, and only the low bits are used
  /* verilator lint_off UNUSEDSIGNAL */
  int                trim_step;
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic logic [10:0] distance(input logic [10:0] value);
    distance = (value >= TARGET_COUNT) ? value - TARGET_COUNT : TARGET_COUNT - value;
  endfunction

  // Pick the nearer of the candidate and its upper neighbour
  assign candidate_error = distance(candidate_count);
  assign neighbour_error = distance(count);
  assign chosen_count    = (neighbour_error < candidate_error) ? count : candidate_count;
  assign chosen_offset   = $signed({1'b0, chosen_count}) - $signed({1'b0, TARGET_COUNT});

  // Successive approximation over bits 4 to 1, then two final counts
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      active          <= 1'b0;
      step            <= '0;
      result          <= '0;
      candidate       <= '0;
      candidate_count <= '0;
      band_code       <= 5'd16;
      count_start     <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      offset          <= '0;
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;

      if (!searching) begin
        active <= 1'b0;
      end else if (start) begin
        active      <= 1'b1;
        step        <= '0;
        result      <= '0;
        band_code   <= 5'b10000;
        count_start <= 1'b1;
      end else if (active && count_done) begin
        case (step)
          3'd0, 3'd1, 3'd2: begin
            // A count of 512 or more means 6.0 GHz or faster, and a higher
            // code lowers the frequency, so the trial bit is kept.
            if (count >= TARGET_COUNT) begin
              result    <= band_code;
              band_code <= band_code | (5'b01000 >> step);
            end else begin
              band_code <= result | (5'b01000 >> step);
            end
            step        <= step + 3'd1;
            count_start <= 1'b1;
          end
          3'd3: begin
            if (count >= TARGET_COUNT) begin
              candidate <= band_code;
            end else begin
              candidate <= result;
              band_code <= result;
            end
            step        <= 3'd4;
            count_start <= 1'b1;
          end
          3'd4: begin
            candidate_count <= count;
            band_code       <= candidate | 5'd1;
            step            <= 3'd5;
            count_start     <= 1'b1;
          end
          default: begin
            if (neighbour_error < candidate_error)
              band_code <= candidate | 5'd1;
            else
              band_code <= candidate;
            active <= 1'b0;
            done   <= 1'b1;
            if (chosen_offset >= -12'(REACH) && chosen_offset <= 12'(REACH)) begin
              fail   <= 1'b0;
              offset <= 5'(chosen_offset);
            end else begin
              fail   <= 1'b1;
              offset <= '0;
            end
          end
        endcase
      end
    end
  end

  // Look up the pump trim step
  always_comb begin
    trim_step = 0;
`include "trim_table.svh"
  end

  assign trim_delta = 6'(trim_step);

endmodule
