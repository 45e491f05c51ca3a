// Lorset control logic
module lorset_ctrl (
  input  logic       clk_logic,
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

  localparam logic [3:0] SEARCH   = 4'd3;
  localparam logic [3:0] HANDOVER = 4'd5;
  localparam logic [3:0] TRACK    = 4'd6;

  logic        reset_meta, reset_n;
  logic        flag_meta, flag_sync;

  logic        enable, tail_select, auto_relock, manual;
  logic [4:0]  band_set;
  logic [3:0]  trim_set, trim_switched, trim_constant;

  logic [3:0]  state;
  logic        search_start, cal_fail, hold_clear;
  logic        step_tail_mode, step_preset_en, step_fll_en, step_dz_en, step_ss_en;

  logic        search_count_start, search_done, search_fail;
  logic [4:0]  band_code;
  logic [4:0]  band_result;
  logic signed [5:0] trim_delta;
  logic signed [6:0] trim_sum;
  logic [3:0]  trim_result;

  logic        monitor_count_start, locked, lost_event, flag_clear;

  logic        count_busy, count_done;
  logic [10:0] count;

  // Release reset on the logic clock
  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // Synchronise the guard flag
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      flag_meta <= 1'b0;
      flag_sync <= 1'b0;
    end else begin
      flag_meta <= fll_flag;
      flag_sync <= flag_meta;
    end
  end

  registers registers (
    .clk_logic     (clk_logic),
    .reset_n       (reset_n),
    .addr          (addr),
    .wdata         (wdata),
    .write         (write),
    .rdata         (rdata),
    .locked        (locked),
    .lost_event    (lost_event),
    .cal_fail      (cal_fail),
    .state         (state),
    .band_result   (band_result),
    .trim_result   (trim_result),
    .enable        (enable),
    .tail_select   (tail_select),
    .auto_relock   (auto_relock),
    .manual        (manual),
    .band_set      (band_set),
    .trim_set      (trim_set),
    .trim_switched (trim_switched),
    .trim_constant (trim_constant)
  );

  sequencer sequencer (
    .clk_logic    (clk_logic),
    .reset_n      (reset_n),
    .enable       (enable),
    .tail_select  (tail_select),
    .manual       (manual),
    .auto_relock  (auto_relock),
    .search_done  (search_done),
    .search_fail  (search_fail),
    .lost_event   (lost_event),
    .state        (state),
    .search_start (search_start),
    .cal_fail     (cal_fail),
    .tail_mode    (step_tail_mode),
    .preset_en    (step_preset_en),
    .fll_en       (step_fll_en),
    .dz_en        (step_dz_en),
    .ss_en        (step_ss_en),
    .hold_clear   (hold_clear)
  );

  freq_counter freq_counter (
    .clk_logic (clk_logic),
    .reset_n   (reset_n),
    .div       (div),
    .start     (search_count_start | monitor_count_start),
    .busy      (count_busy),
    .done      (count_done),
    .count     (count)
  );

  band_search band_search (
    .clk_logic   (clk_logic),
    .reset_n     (reset_n),
    .searching   (state == SEARCH),
    .start       (search_start),
    .count_done  (count_done),
    .count       (count),
    .count_start (search_count_start),
    .band_code   (band_code),
    .done        (search_done),
    .fail        (search_fail),
    .trim_delta  (trim_delta)
  );

  lock_monitor lock_monitor (
    .clk_logic   (clk_logic),
    .reset_n     (reset_n),
    .active      (state == HANDOVER || state == TRACK),
    .track       (state == TRACK),
    .flag        (flag_sync),
    .count_busy  (count_busy),
    .count_done  (count_done),
    .count       (count),
    .count_start (monitor_count_start),
    .locked      (locked),
    .lost_event  (lost_event),
    .flag_clear  (flag_clear)
  );

  // Add the band's trim step to the mode's trim, clamped to the code range
  assign trim_sum = $signed({3'b000, tail_select ? trim_constant : trim_switched}) + 7'(trim_delta);
  assign trim_result = (trim_sum < 7'sd0) ? 4'd0 : (trim_sum > 7'sd15) ? 4'd15 : trim_sum[3:0];

  // Keep the last calibration's band
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n)
      band_result <= 5'd16;
    else if (search_done && !search_fail)
      band_result <= band_code;
  end

  // Register every output to the analog side
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      band      <= 5'd16;
      trim      <= 4'd8;
      tail_mode <= 1'b1;
      fll_en    <= 1'b0;
      dz_en     <= 1'b0;
      ss_en     <= 1'b0;
      preset_en <= 1'b1;
      fll_clear <= 1'b1;
    end else begin
      band      <= manual ? band_set : band_code;
      trim      <= manual ? trim_set : trim_result;
      tail_mode <= step_tail_mode;
      fll_en    <= step_fll_en;
      dz_en     <= step_dz_en;
      ss_en     <= step_ss_en;
      preset_en <= step_preset_en;
      fll_clear <= hold_clear | flag_clear;
    end
  end

endmodule
