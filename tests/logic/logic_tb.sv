// Logic bench top
`timescale 1ns / 1ps

module logic_tb (
  input  logic       pfd_ref,
  input  logic       rst_n,
  input  logic       div,
  input  logic       fll_flag,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,
  output logic [4:0] band,
  output logic [3:0] trim,
  output logic       tail_mode,
  output logic       fll_en,
  output logic       dz_en,
  output logic       ss_en,
  output logic       preset_en,
  output logic       fll_clear
);

  // Halve the reference as ref_halver does
  logic clk_logic = 1'b0;
  always @(posedge pfd_ref) clk_logic <= ~clk_logic;

  lorset_ctrl ctrl (.*);

endmodule
