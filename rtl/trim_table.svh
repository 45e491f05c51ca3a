// Pump trim step against the final band's count offset from 512
case (int'(offset))
      -8: trim_step = 0;
      -7: trim_step = 0;
      -6: trim_step = 0;
      -5: trim_step = 0;
      -4: trim_step = 0;
      -3: trim_step = 11;
      -2: trim_step = 6;
      -1: trim_step = 3;
      0: trim_step = 0;
      1: trim_step = 0;
      2: trim_step = -1;
      3: trim_step = -1;
      4: trim_step = -1;
      5: trim_step = 1;
      6: trim_step = 0;
      7: trim_step = 0;
      8: trim_step = 0;
      default: trim_step = 0;
endcase
