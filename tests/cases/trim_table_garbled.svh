// Pump trim step by count offset
always_comb begin
  case (count_offset)
      -1: trim_step = 0;
       0: trim_step = 0;
       1: trim_stp = 1;
    default: trim_step = 0;
  endcase
end
