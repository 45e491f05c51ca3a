// Lock and loss-of-lock detection
module lock_monitor #(
  parameter int TARGET = 512,
  parameter int TOLERANCE = 2,
  parameter int QUIET = 512,
  parameter int CLEAR = 2,
  parameter int BLANK = 4
) (
  input  logic        clk_logic,
  input  logic        reset_n,
  input  logic        active,
  input  logic        track,
  input  logic        flag,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic [10:0] count,
  output logic        count_start,
  output logic        locked,
  output logic        lost_event,
  output logic        flag_clear
);

  localparam logic [10:0] LOW  = 11'(TARGET - TOLERANCE);
  localparam logic [10:0] HIGH = 11'(TARGET + TOLERANCE);

  logic       was_active;
  logic       count_good;
  logic       flag_seen;
  logic [1:0] good_counts;
  logic [2:0] clear_timer;
  logic [9:0] quiet_cycles;

  assign count_good = (count >= LOW) && (count <= HIGH);

  // The flag lags the clear by the synchroniser and the analog side, so it
  // is ignored while the clear is held and for a few cycles after.
  assign flag_seen = flag && (clear_timer == '0);

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      was_active   <= 1'b0;
      count_start  <= 1'b0;
      good_counts  <= '0;
      clear_timer  <= '0;
      quiet_cycles <= '0;
      flag_clear   <= 1'b0;
      locked       <= 1'b0;
      lost_event   <= 1'b0;
    end else begin
      was_active  <= active;
      count_start <= 1'b0;
      lost_event  <= 1'b0;

      if (!active) begin
        good_counts  <= '0;
        clear_timer  <= '0;
        quiet_cycles <= '0;
        flag_clear   <= 1'b0;
        locked       <= 1'b0;
      end else begin
        // Count back to back
        if (!count_busy && !count_start && !count_done)
          count_start <= 1'b1;

        // Keep the run of good counts
        if (count_done) begin
          if (count_good)
            good_counts <= (good_counts == 2'd2) ? 2'd2 : good_counts + 2'd1;
          else
            good_counts <= '0;
        end

        // Clear the flag on entry and after each guard action
        if (!was_active || flag_seen) begin
          clear_timer  <= 3'(CLEAR + BLANK);
          flag_clear   <= 1'b1;
          quiet_cycles <= '0;
        end else begin
          if (clear_timer != '0)
            clear_timer <= clear_timer - 3'd1;
          if (clear_timer == 3'(BLANK + 1))
            flag_clear <= 1'b0;
          if (clear_timer == '0 && quiet_cycles != 10'(QUIET))
            quiet_cycles <= quiet_cycles + 10'd1;
        end

        // Declare lock, or lose it
        if (locked) begin
          if (flag_seen || (count_done && !count_good)) begin
            locked <= 1'b0;
            lost_event <= 1'b1;
          end
        end else if (track && good_counts == 2'd2 && quiet_cycles == 10'(QUIET)) begin
          locked <= 1'b1;
        end
      end
    end
  end

endmodule
