// Pump trim step by count offset
always_comb begin
  case (count_offset)
      -3: trim_step = -2;
      -2: trim_step = -1;
      -1: trim_step = 0;
       0: trim_step = 0;  // preset sits at 6.0 GHz
       1: trim_step = 1;
       2: trim_step = 2;
    default: trim_step = 3;
  endcase
end
