module registers (input logic clk_logic, input logic reset_n);
  logic [3:0] trim_switched, trim_constant;
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      trim_switched <= 4'd9;
      trim_constant <= 4'd11;
    end
  end
endmodule
