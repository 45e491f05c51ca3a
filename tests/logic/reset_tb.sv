// Reset test of the control logic
`timescale 1ns / 1ps

module reset_tb;

  logic       clk_logic = 1'b0;
  logic       rst_n = 1'b1;
  logic       div = 1'bx;
  logic       fll_flag = 1'bx;
  logic [2:0] addr = 3'bxxx;
  logic [7:0] wdata = 8'hxx;
  logic       write = 1'bx;

  logic [7:0] rdata;
  logic [4:0] band;
  logic [3:0] trim;
  logic       tail_mode, fll_en, dz_en, ss_en, preset_en, fll_clear;

  int unknowns = 0;
  int checks = 0;
  int seed = 1;

  lorset_ctrl dut (.*);

  task automatic check(input string when);
    logic [25:0] outputs;
    outputs = {rdata, band, trim, tail_mode, fll_en, dz_en, ss_en, preset_en, fll_clear};
    checks++;
    if ($isunknown(outputs)) begin
      unknowns++;
      $display("reset_tb: unknown output %b at %0t ns (%s)", outputs, $time, when);
    end
  endtask

  // Clock the logic at 100 MHz once reset has been asserted
  logic clock_on = 1'b0;
  always #5 if (clock_on) clk_logic = ~clk_logic;

  // Toggle div near 200 MHz with random edges
  logic div_on = 1'b0;
  always begin
    #(2.0 + ($urandom(seed) % 1000) / 1000.0);
    if (div_on) div = ~div;
  end

  initial begin
    $display("reset_tb: asserting rst_n with every input unknown and no clock");
    #3 rst_n = 1'b0;
    #1 check("rst_n asserted, no clock");

    $display("reset_tb: clocking in reset with every input unknown");
    clock_on = 1'b1;
    repeat (20) @(negedge clk_logic) check("in reset, inputs unknown");

    $display("reset_tb: random inputs, reset held");
    div_on = 1'b1;
    div = 1'b0;
    repeat (20) begin
      @(negedge clk_logic);
      fll_flag = $urandom(seed);
      addr = $urandom(seed);
      wdata = $urandom(seed);
      write = $urandom(seed);
      check("in reset, random inputs");
    end

    $display("reset_tb: releasing rst_n with random inputs");
    @(negedge clk_logic) rst_n = 1'b1;
    repeat (20000) begin
      @(negedge clk_logic);
      fll_flag = ($urandom(seed) % 64) == 0;
      addr = $urandom(seed);
      wdata = $urandom(seed);
      write = ($urandom(seed) % 16) == 0;
      check("after release");
    end

    $display("reset_tb: asserting rst_n again while running");
    #2.3 rst_n = 1'b0;
    #0.1 check("rst_n asserted while running");
    repeat (4) @(negedge clk_logic) check("in reset again");

    $display("reset_tb: %0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
