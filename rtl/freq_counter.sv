// Frequency counter on div
module freq_counter #(
  parameter int SETTLE = 5,
  parameter int WINDOW = 128,
  parameter int FLUSH = 3
) (
  input  logic        clk_logic,
  input  logic        reset_n,
  input  logic        div,
  input  logic        start,
  output logic        busy,
  output logic        done,
  output logic [10:0] count
);

  localparam int LENGTH = SETTLE + WINDOW + FLUSH;

  logic [7:0]  timer;
  logic        window;
  logic        clear;
  logic        clear_n;
  logic        rise_meta, rise_enable, fall_meta, fall_enable;
  logic [9:0]  rise_count, fall_count;

  // Step through settle, window and flush
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      busy   <= 1'b0;
      timer  <= '0;
      done   <= 1'b0;
      window <= 1'b0;
      clear  <= 1'b0;
      count  <= '0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start) begin
          busy  <= 1'b1;
          timer <= '0;
          clear <= 1'b1;
        end
      end else begin
        timer <= timer + 8'd1;
        if (timer == 8'd1)
          clear <= 1'b0;
        if (timer == 8'(SETTLE - 1))
          window <= 1'b1;
        if (timer == 8'(SETTLE + WINDOW - 1))
          window <= 1'b0;
        if (timer == 8'(LENGTH - 1)) begin
          busy  <= 1'b0;
          done  <= 1'b1;
          count <= {1'b0, rise_count} + {1'b0, fall_count};
        end
      end
    end
  end

  // The counters are cleared asynchronously from the logic clock, so that a
  // stopped div reads zero rather than the last window's count. The clear is
  // released while the window enable is low, so its release cannot upset them.
  assign clear_n = reset_n & ~clear;

  // Count rising edges, window resynchronised on the rising edge
  always_ff @(posedge div or negedge clear_n) begin
    if (!clear_n) begin
      rise_meta   <= 1'b0;
      rise_enable <= 1'b0;
      rise_count  <= '0;
    end else begin
      rise_meta   <= window;
      rise_enable <= rise_meta;
      if (rise_enable && rise_count != '1)
        rise_count <= rise_count + 10'd1;
    end
  end

  // Count falling edges, window resynchronised on the falling edge
  always_ff @(negedge div or negedge clear_n) begin
    if (!clear_n) begin
      fall_meta   <= 1'b0;
      fall_enable <= 1'b0;
      fall_count  <= '0;
    end else begin
      fall_meta   <= window;
      fall_enable <= fall_meta;
      if (fall_enable && fall_count != '1)
        fall_count <= fall_count + 10'd1;
    end
  end

endmodule
