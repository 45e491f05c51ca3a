// Start-up and calibration sequencer
module sequencer #(
  parameter int START_CYCLES = 150,
  parameter int MODE_CYCLES = 50,
  parameter int ACQUIRE_CYCLES = 200,
  parameter int HANDOVER_CYCLES = 300
) (
  input  logic       clk_logic,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       tail_select,
  input  logic       manual,
  input  logic       auto_relock,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lost_event,
  output logic [3:0] state,
  output logic       search_start,
  output logic       cal_fail,
  output logic       tail_mode,
  output logic       preset_en,
  output logic       fll_en,
  output logic       dz_en,
  output logic       ss_en,
  output logic       hold_clear
);

  localparam logic [3:0] IDLE     = 4'd0;
  localparam logic [3:0] START    = 4'd1;
  localparam logic [3:0] MODE     = 4'd2;
  localparam logic [3:0] SEARCH   = 4'd3;
  localparam logic [3:0] ACQUIRE  = 4'd4;
  localparam logic [3:0] HANDOVER = 4'd5;
  localparam logic [3:0] TRACK    = 4'd6;
  localparam logic [3:0] FAIL     = 4'd7;

  logic [3:0] next_state;
  logic [8:0] timer;
  logic       mode_applied;
  logic       manual_applied;
  logic       restart;

  assign restart = (tail_select != mode_applied) || (manual != manual_applied)
                 || (lost_event && auto_relock);

  // Choose the next step
  always_comb begin
    next_state = state;
    if (!enable) begin
      next_state = IDLE;
    end else if (state == IDLE || restart) begin
      next_state = START;
    end else begin
      case (state)
        START:    if (timer == 9'(START_CYCLES - 1)) next_state = MODE;
        MODE:     if (timer == 9'(MODE_CYCLES - 1)) next_state = manual ? ACQUIRE : SEARCH;
        SEARCH:   if (search_done) next_state = search_fail ? FAIL : ACQUIRE;
        ACQUIRE:  if (timer == 9'(ACQUIRE_CYCLES - 1)) next_state = HANDOVER;
        HANDOVER: if (timer == 9'(HANDOVER_CYCLES - 1)) next_state = TRACK;
        default:  next_state = state;
      endcase
    end
  end

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      state          <= IDLE;
      timer          <= '0;
      mode_applied   <= 1'b0;
      manual_applied <= 1'b0;
      search_start   <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      state          <= next_state;
      timer          <= (next_state != state || restart) ? '0 : timer + 9'd1;
      mode_applied   <= tail_select;
      manual_applied <= manual;
      search_start   <= (next_state == SEARCH) && (state != SEARCH);

      if (next_state == START && state != START)
        cal_fail <= 1'b0;
      else if (state == SEARCH && search_done && search_fail)
        cal_fail <= 1'b1;
    end
  end

  // Drive the analog side for each step
  always_comb begin
    tail_mode  = tail_select;
    preset_en  = 1'b1;
    fll_en     = 1'b0;
    dz_en      = 1'b0;
    ss_en      = 1'b0;
    hold_clear = 1'b1;
    case (state)
      IDLE, START: tail_mode = 1'b1;
      ACQUIRE: begin
        preset_en = 1'b0;
        fll_en    = 1'b1;
      end
      HANDOVER, TRACK: begin
        preset_en  = 1'b0;
        fll_en     = 1'b1;
        dz_en      = 1'b1;
        ss_en      = 1'b1;
        hold_clear = 1'b0;
      end
      default: ;
    endcase
  end

endmodule
