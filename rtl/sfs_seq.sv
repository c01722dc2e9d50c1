// Start-up and calibration sequencer on the reference clock.
module sfs_seq (
  input  logic        clk,            // ref_clk
  input  logic        rst_n,

  // settings
  input  logic [20:0] fcw,
  input  logic        enable,
  input  logic        word_toggle,    // flips on every accepted FREQ write
  input  logic        ref_return,     // reference back after a loss

  // analog flags, synchronised
  input  logic        wide,
  input  logic        vt_low,
  input  logic        vt_high,

  // calibration counter
  output logic        gate,
  input  logic        count_done,
  input  logic [11:0] count,

  // analog controls
  output logic        en,
  output logic [2:0]  band,
  output logic [5:0]  icp,
  output logic [1:0]  vt_sel,
  output logic        lock,

  // divider mode on div_clk
  output logic        div_cal,        // P = 16
  output logic        div_run,        // modulator

  // status
  output logic [2:0]  state_code,
  output logic        cal_fail,
  output logic [15:0] kvco
);

  typedef enum logic [2:0] {
    OFF    = 3'd0,
    START  = 3'd1,
    BAND   = 3'd2,
    TRIM   = 3'd3,
    TRACK  = 3'd4,
    LOCKED = 3'd5
  } state_t;

  typedef enum logic [2:0] {
    SETTLE,
    WINDOW,
    RESULT,
    CHECK,
    PARK
  } phase_t;

  // DURATIONS IN REFERENCE CYCLES, LESS ONE
  // From a supply ramp at ss the oscillator's tail current reaches 90% 1.08 us after en
  // and 1% at 1.71 us (startup bench, schematic), so START ends 1.6 us after en and the
  // first count of BAND starts 0.3 us later, with the oscillator settled.
  localparam logic [8:0] START_LAST   = 9'd199;    // 1.6 us
  localparam logic [8:0] SETTLE_LAST  = 9'd37;     // 0.3 us after a band or vt_sel change
  localparam logic [8:0] SEARCH_LAST  = 9'd63;
  localparam logic [8:0] CHOICE_LAST  = 9'd255;
  localparam logic [8:0] TRIM_LAST    = 9'd511;
  localparam logic [8:0] RESULT_LAST  = 9'd63;
  localparam logic [6:0] RAIL_LAST    = 7'd127;

  localparam logic [1:0] VT_LOOP = 2'd0;
  localparam logic [1:0] VT_MID  = 2'd1;
  localparam logic [1:0] VT_LO   = 2'd2;
  localparam logic [1:0] VT_HI   = 2'd3;

  localparam logic [5:0] ICP_RESET = 6'd24;

  // BAND SEARCH STEPS
  localparam logic [2:0] STEP_NEIGHBOUR = 3'd3;
  localparam logic [2:0] STEP_LOWER     = 3'd4;   // 256-cycle count of pair_low
  localparam logic [2:0] STEP_UPPER     = 3'd5;   // 256-cycle count of pair_low + 1

  // TRIM STEPS
  localparam logic [2:0] STEP_VT_LO  = 3'd0;
  localparam logic [2:0] STEP_VT_HI  = 3'd1;
  localparam logic [2:0] STEP_RETURN = 3'd2;

  state_t      state;
  phase_t      phase;
  logic [2:0]  step;
  logic [8:0]  timer;
  logic [6:0]  rail_count;

  // MEASUREMENT
  // A count that never returns (no div_clk) is taken as zero, so calibration
  // ends in cal_fail rather than waiting for ever.
  logic        measured;
  logic [11:0] value;

  assign measured = phase == RESULT && (count_done || timer == '0);
  assign value    = count_done ? count : '0;

  // TARGET COMPARISONS
  // Over M reference cycles the word's own count is fcw M / 2^19.
  logic               at_or_above;
  logic signed [23:0] error_upper, error_lower;
  logic [23:0]        distance_upper, distance_lower;
  logic [11:0]        count_lower;

  assign at_or_above    = {value, 13'd0} >= {4'd0, fcw};
  assign error_upper    = $signed({1'b0, value, 11'd0}) - $signed({3'd0, fcw});
  assign error_lower    = $signed({1'b0, count_lower, 11'd0}) - $signed({3'd0, fcw});
  assign distance_upper = error_upper < 0 ? 24'(-error_upper) : 24'(error_upper);
  assign distance_lower = error_lower < 0 ? 24'(-error_lower) : 24'(error_lower);

  // SEARCH BOOKKEEPING
  // The search keeps the last band at or above the target. Its pair is that
  // band and the next lower one in frequency, and the neighbour count moves
  // the pair by one band when both members fall on the same side.
  logic [2:0] search_next, search_pair, pair_low;
  logic       last_above, lower_above, upper_above;
  logic [2:0] mask;

  assign mask        = 3'b100 >> step;
  assign search_next = at_or_above ? band : band & ~mask;
  assign lower_above = band == pair_low ? at_or_above : last_above;
  assign upper_above = band == pair_low ? last_above : at_or_above;

  assign search_pair = search_next == 3'd7 ? 3'd6 : search_next;

  // TRIM ARITHMETIC
  // Reach is the vt_lo and vt_hi counts carried on to 0.5 V and 2.6 V, 0.4 V
  // beyond each end of the 1.3 V span, compared at 13 times the target.
  logic [11:0]        count_vt_lo, count_vt_hi;
  logic signed [12:0] kvco_count;
  logic signed [31:0] reach_low, reach_high, target;
  logic               reach_ok, icp_valid;
  logic [5:0]         icp_code;

  assign kvco_count = $signed({1'b0, count_vt_hi}) - $signed({1'b0, count_vt_lo});
  assign reach_low  = 32'sd13312 * $signed({20'd0, count_vt_lo}) - 32'sd4096 * 32'(kvco_count);
  assign reach_high = 32'sd13312 * $signed({20'd0, count_vt_hi}) + 32'sd4096 * 32'(kvco_count);
  assign target     = 32'sd13 * $signed({11'd0, fcw});
  assign reach_ok   = reach_low <= target && target <= reach_high;

  sfs_icp icp_table (.kvco_count, .n_int(fcw[20:16]), .icp(icp_code), .valid(icp_valid));

  // LOCK DETECTOR
  logic wide_cycle_lose, clean_run, rail;

  assign rail = vt_low | vt_high;

  sfs_lockdet lock_detector (
    .clk, .rst_n,
    .arm(state == TRACK || state == LOCKED), .locked(state == LOCKED),
    .wide, .rail, .acquire(clean_run), .lose(wide_cycle_lose));

  // RECALIBRATION
  // A new word, the reference back after a loss, or a railed loop sends the
  // sequencer back to BAND. A loop still acquiring in TRACK may swing past a
  // window comparator, so there the flag must persist for 128 cycles.
  logic calibrating, word_seen, restart, recalibrate;

  assign restart     = word_toggle != word_seen;
  assign calibrating = (state == BAND || state == TRIM) && phase != PARK;
  assign recalibrate = (restart && state != START) ||
                       (ref_return && (calibrating || state == TRACK || state == LOCKED)) ||
                       (state == TRACK && rail && rail_count == RAIL_LAST) ||
                       (state == LOCKED && rail);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) word_seen <= 1'b0;
    else        word_seen <= word_toggle;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= OFF;
      phase       <= SETTLE;
      step        <= '0;
      timer       <= '0;
      rail_count  <= '0;
      gate        <= 1'b0;
      en          <= 1'b0;
      band        <= '0;
      icp         <= ICP_RESET;
      vt_sel      <= VT_MID;
      lock        <= 1'b0;
      cal_fail    <= 1'b0;
      kvco        <= '0;
      pair_low    <= '0;
      last_above  <= 1'b0;
      count_lower <= '0;
      count_vt_lo <= '0;
      count_vt_hi <= '0;
    end else if (!enable) begin
      state    <= OFF;
      phase    <= SETTLE;
      gate     <= 1'b0;
      en       <= 1'b0;
      band     <= '0;
      icp      <= ICP_RESET;
      vt_sel   <= VT_MID;
      lock     <= 1'b0;
    end else if (state == OFF) begin
      state    <= START;
      timer    <= START_LAST;
      en       <= 1'b1;
      cal_fail <= 1'b0;
    end else if (recalibrate) begin
      state    <= BAND;
      phase    <= SETTLE;
      step     <= '0;
      timer    <= SETTLE_LAST;
      gate     <= 1'b0;
      band     <= 3'b100;
      vt_sel   <= VT_MID;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      if (timer != '0) timer <= timer - 9'd1;

      case (state)
        START:
          if (timer == '0) begin
            state <= BAND;
            phase <= SETTLE;
            step  <= '0;
            timer <= SETTLE_LAST;
            band  <= 3'b100;
          end

        BAND, TRIM:
          case (phase)
            SETTLE:
              if (timer == '0) begin
                if (state == TRIM && step == STEP_RETURN) begin
                  state      <= TRACK;
                  vt_sel     <= VT_LOOP;
                  rail_count <= '0;
                end else begin
                  phase <= WINDOW;
                  gate  <= 1'b1;
                  if (state == TRIM)           timer <= TRIM_LAST;
                  else if (step >= STEP_LOWER) timer <= CHOICE_LAST;
                  else                         timer <= SEARCH_LAST;
                end
              end

            WINDOW:
              if (timer == '0) begin
                phase <= RESULT;
                gate  <= 1'b0;
                timer <= RESULT_LAST;
              end

            RESULT:
              if (measured) begin
                phase <= SETTLE;
                timer <= SETTLE_LAST;
                step  <= step + 3'd1;

                if (state == BAND) begin
                  if (step < 3'd2) begin
                    band <= search_next | (mask >> 1);
                  end else if (step == 3'd2) begin
                    // the neighbour is the member of the pair that the last step left uncounted
                    pair_low   <= search_pair;
                    last_above <= at_or_above;
                    band       <= band == search_pair ? search_pair + 3'd1 : search_pair;
                  end else if (step == STEP_NEIGHBOUR) begin
                    if (lower_above && upper_above && pair_low < 3'd6) begin
                      pair_low <= pair_low + 3'd1;
                      band     <= pair_low + 3'd1;
                    end else if (!lower_above && !upper_above && pair_low > 3'd0) begin
                      pair_low <= pair_low - 3'd1;
                      band     <= pair_low - 3'd1;
                    end else
                      band <= pair_low;
                  end else if (step == STEP_LOWER) begin
                    count_lower <= value;
                    band        <= pair_low + 3'd1;
                  end else if (step == STEP_UPPER) begin
                    // the nearer of the two 256-cycle counts, the higher band on a tie
                    state  <= TRIM;
                    step   <= STEP_VT_LO;
                    vt_sel <= VT_LO;
                    band   <= distance_upper < distance_lower ? pair_low + 3'd1 : pair_low;
                  end
                end else if (step == STEP_VT_LO) begin
                  count_vt_lo <= value;
                  vt_sel      <= VT_HI;
                end else if (step == STEP_VT_HI) begin
                  count_vt_hi <= value;
                  phase       <= CHECK;
                  step        <= STEP_RETURN;
                end
              end

            CHECK: begin
              kvco   <= 16'(kvco_count);
              vt_sel <= VT_MID;
              if (icp_valid && reach_ok) begin
                icp   <= icp_code;
                phase <= SETTLE;
                timer <= SETTLE_LAST;
              end else begin
                cal_fail <= 1'b1;
                phase    <= PARK;
              end
            end

            default: ;    // PARK until a new word or enable
          endcase

        TRACK: begin
          rail_count <= rail ? rail_count + 7'd1 : '0;
          if (clean_run) begin
            state <= LOCKED;
            lock  <= 1'b1;
          end
        end

        LOCKED:
          if (wide_cycle_lose) begin
            state      <= TRACK;
            lock       <= 1'b0;
            rail_count <= '0;
          end

        default: ;
      endcase
    end

  // OUTPUTS TO OTHER DOMAINS
  assign div_cal    = calibrating && !(state == TRIM && step == STEP_RETURN && phase == SETTLE);
  assign div_run    = (state == TRIM && step == STEP_RETURN && phase == SETTLE) ||
                      state == TRACK || state == LOCKED;
  assign state_code = state;

endmodule
