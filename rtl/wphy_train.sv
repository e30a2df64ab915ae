// Training sequencer of the byte: duty trims, ZQ, FFE search, clock trim and phase centring.
module wphy_train
  import wphy_pkg::*;
#(
  parameter int unsigned Lanes = 8
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,           // one-cycle pulse
  input  mode_e               mode,
  input  logic [Lanes-1:0]    lanes,
  input  logic [7:0]          settle_words,
  input  logic [15:0]         timeout_ffe,     // units of 256 cycles, 0 = no limit
  input  logic [15:0]         timeout_phase,
  input  logic                free_check,      // when idle, run points back to back

  // DUTY TRIMS BEFORE ZQ
  input  logic                skip_duty,
  input  logic [7:0]          duty_settle,
  output logic                duty_start,
  input  logic                duty_done,
  input  logic [2:0]          duty_fail,
  output logic                duty_step,       // comparator on the detector bus, every lane sends 1010
  output logic [3:0]          duty_path,       // lane 0 to Lanes-1 or the clock path (8)

  // CLOCK TRIM IN TRAINING
  input  logic                skip_clock,
  input  logic [3:0]          clock_gain,      // trim steps a phase code of eye-centre difference
  input  logic [1:0]          clock_passes,    // passes at most, less one (1 to 4)
  input  logic [15:0]         timeout_clock,
  input  logic [4:0]          clock_trim_start,
  input  logic [3:0]          half_trim,       // trim steps of half a phase code at the samplers, 0 = none
  output logic                clock_trim_on,   // link_clock_trim drives the clock path
  output logic [4:0]          link_clock_trim,
  output logic                clock_load,      // the clock step ended well, or the centring moved the trim
  output logic signed [5:0]   clock_skew,      // odd less even eye centre of the last pass, half codes

  // ZQ
  output logic                zq_start,
  input  logic                zq_done,
  input  logic                zq_pu_on,
  input  logic [2:0]          zq_fail,

  // LANE CHECKERS
  output logic                check_start,
  output logic [1:0]          check_samplers,  // 1 even, 2 odd, 3 both
  input  logic [Lanes-1:0]    check_busy,
  input  logic [Lanes-1:0]    check_done,
  input  logic [Lanes*16-1:0] errors,

  // LINK SETTINGS WHILE BUSY
  output logic                busy,
  output mode_e               link_mode,
  output logic [Lanes*2-1:0]  link_pre,
  output logic [Lanes*3-1:0]  link_post,
  output logic signed [3:0]   link_offset,
  output logic [4:0]          link_phase,

  // RESULTS
  output step_e               step,
  output logic                done,
  output logic [3:0]          fail,
  output logic                load_link,       // one-cycle pulse, taps and phase good
  output logic [Lanes*2-1:0]  result_pre,
  output logic [Lanes*3-1:0]  result_post,
  output logic [4:0]          result_phase
);

  typedef enum logic [4:0] {
    Idle,
    DutyNext,
    DutyWait,
    Zq,
    Clear,
    Settle,
    Check,
    Wait,
    Next,
    Judge,
    Decide,
    ArcStart,
    ArcWait,
    ClockArcStart,
    ClockArcWait,
    ClockSkew,
    ClockProduct,
    ClockSize,
    ClockTrim,
    ClockJudge,
    Finish
  } state_e;

  localparam logic [23:0] TotalMax  = 24'hffffff;
  localparam logic [3:0]  ClockPath = 4'd8;

  // Arcs of the clock step
  localparam logic [1:0] ArcEven    = 2'd0;        // lanes' even runs
  localparam logic [1:0] ArcOdd     = 2'd1;
  localparam logic [1:0] ArcEvenAll = 2'd2;        // even overlap
  localparam logic [1:0] ArcOddAll  = 2'd3;

  state_e            state_q, state_d;
  step_e             step_q, step_d;
  logic              search_q;                  // step decodes, registered for their fan-out
  logic              compare_q;
  logic              clocking_q;
  logic [1:0]        samplers_q;                   // check_samplers, from its own flops (fanout to every lane)
  mode_e             mode_q, mode_d;
  logic [Lanes-1:0]  lanes_q, lanes_d;
  logic [1:0]        pre_q, pre_d;              // search setting, 12-segment data set
  logic [2:0]        post_q, post_d;
  logic [4:0]        phase_q, phase_d;
  logic signed [3:0] offset_q, offset_d;
  logic [1:0]        candidate_q, candidate_d;  // 0 mapped post, 1 one below, 2 one above
  logic [7:0]        settle_q, settle_d;
  logic [7:0]        tick_q, tick_d;
  logic [15:0]       units_q, units_d;
  logic [Lanes-1:0]  lane_q, lane_d;             // one-hot lane of an arc
  logic [31:0]       overlap_q, overlap_d;
  logic              arc_final_q, arc_final_d;
  logic              done_q, done_d;
  fail_e             fail_q, fail_d;
  logic [4:0]        result_phase_q, result_phase_d;
  logic              load_link_q, load_link_d;
  logic              free_start_q;
  logic [3:0]        path_q, path_d;
  logic [9:0]        lead_q, lead_d;               // clock pattern before the first duty search
  logic              lead_over_q;
  logic [1:0]        clock_arc_q, clock_arc_d;
  logic [31:0]       overlap_odd_q, overlap_odd_d;
  logic [5:0]        even_centre_q, even_centre_d; // in half codes
  logic [5:0]        odd_centre_q, odd_centre_d;
  logic [1:0]        clock_pass_q, clock_pass_d;
  logic              damped_q, damped_d;           // a pass has seen the skew change sign
  logic              odd_late_q, odd_late_d;       // sign of the previous pass's skew
  logic              odd_half_q, odd_half_d;       // second scan of a clock pass, odd sampler alone
  logic [4:0]        clock_trim_q, clock_trim_d;
  logic signed [5:0] clock_skew_q, clock_skew_d;
  logic [8:0]        product_q, product_d;         // skew magnitude times the gain
  logic signed [8:0] move_q, move_d;               // trim move, halved or quartered product
  logic [4:0]        trim_next_q, trim_next_d;     // clamped to 1 to 30
  logic              trim_load_q, trim_load_d;     // load the centring's trim into the byte
  logic              at_limit_q, at_limit_d;
  logic              judged_q, judged_d;           // the judge walk of this setting is over

  // PER-LANE TABLES
  logic [8:0]  score_q [Lanes];
  logic [8:0]  score_d [Lanes];
  logic [23:0] total_q [Lanes];
  logic [23:0] total_d [Lanes];
  logic [8:0]  best_score_q [Lanes];
  logic [8:0]  best_score_d [Lanes];
  logic [23:0] best_total_q [Lanes];
  logic [23:0] best_total_d [Lanes];
  logic [1:0]  best_pre_q [Lanes];              // search winner, then the final pre on 16 segments
  logic [1:0]  best_pre_d [Lanes];
  logic [2:0]  best_post_q [Lanes];             // search winner, then the final post on 16 segments
  logic [2:0]  best_post_d [Lanes];
  logic [2:0]  mapped_post_q [Lanes];
  logic [2:0]  mapped_post_d [Lanes];
  logic [31:0] mask_q [Lanes];                 // error-free codes, one sampler's alone in the clock step
  logic [31:0] mask_d [Lanes];

  // LANE WALK
  // The clear before the first point, the tally of a point and the judge of a setting visit the lanes in turn.
  // A lane's entries are read into the operand registers, and its new entries are registered in the next cycle
  // and written back in the one after. The judge registers its compares first, with a copy of the operands,
  // and its new entries a cycle later.
  logic [Lanes-1:0] walk_read_q, walk_read_d;    // one-hot
  logic [Lanes-1:0] walk_compare_q, walk_compare_d;
  logic [Lanes-1:0] walk_verdict_q, walk_verdict_d;
  logic [Lanes-1:0] walk_write_q, walk_write_d;
  logic             judge_final_q;             // last search setting, the winner is mapped to 16 segments
  logic             walk_judge_q, walk_judge_d;  // judge walk
  logic             walk_clear_q, walk_clear_d;  // clears the tables before the first point
  logic             walk_reading_q;              // a lane is read, registered for the state logic
  logic             walk_busy_q;
  logic             walk_idle;
  logic [4:0]       tally_phase_q, tally_phase_d;
  logic             tally_scores_q, tally_scores_d;
  logic             tally_masks_q, tally_masks_d;
  logic             judge_failed_q, judge_failed_d;

  logic [Lanes-1:0] clean;                     // error-free this point
  logic [Lanes-1:0] clean_q, clean_d;          // one a lane, so no net fans out to every mask bit
  logic [8:0]       op_score_q, op_score_d;
  logic [23:0]      op_total_q, op_total_d;
  logic             op_full_q, op_full_d;      // total saturates at this point
  logic [15:0]      op_errors_q, op_errors_d;
  logic             op_clean_q, op_clean_d;
  logic [8:0]       op_best_score_q, op_best_score_d;
  logic [23:0]      op_best_total_q, op_best_total_d;
  logic [1:0]       op_best_pre_q, op_best_pre_d;
  logic [2:0]       op_best_post_q, op_best_post_d;
  logic [2:0]       op_mapped_q, op_mapped_d;
  logic             op_lane_on_q, op_lane_on_d;

  assign walk_idle = !walk_busy_q;

  always_comb begin
    op_score_d      = '0;
    op_total_d      = '0;
    op_errors_d     = '0;
    op_clean_d      = 1'b0;
    op_best_score_d = '0;
    op_best_total_d = '0;
    op_best_pre_d   = '0;
    op_best_post_d  = '0;
    op_mapped_d     = '0;
    op_lane_on_d    = 1'b0;
    for (int l = 0; l < Lanes; l++) begin
      clean[l]        = (errors[l*16 +: 16] == 16'd0);
      clean_d[l]      = walk_read_q[l] ? clean[l] : clean_q[l];
      op_score_d      = op_score_d | (score_q[l] & {9{walk_read_q[l]}});
      op_total_d      = op_total_d | (total_q[l] & {24{walk_read_q[l]}});
      op_errors_d     = op_errors_d | (errors[l*16 +: 16] & {16{walk_read_q[l]}});
      op_clean_d      = op_clean_d | (clean[l] & walk_read_q[l]);
      op_best_score_d = op_best_score_d | (best_score_q[l] & {9{walk_read_q[l]}});
      op_best_total_d = op_best_total_d | (best_total_q[l] & {24{walk_read_q[l]}});
      op_best_pre_d   = op_best_pre_d | (best_pre_q[l] & {2{walk_read_q[l]}});
      op_best_post_d  = op_best_post_d | (best_post_q[l] & {3{walk_read_q[l]}});
      op_mapped_d     = op_mapped_d | (mapped_post_q[l] & {3{walk_read_q[l]}});
      op_lane_on_d    = op_lane_on_d | (lanes_q[l] & walk_read_q[l]);
    end

    op_full_d = (op_total_d > TotalMax - 24'h00ffff);
  end

  // ARC FINDER
  // Its start and mask are registered, so the lane's mask select does not reach the finder's own registers.
  logic        arc_start;
  logic        arc_start_q;
  logic        arc_done;
  logic [31:0] arc_mask;
  logic [31:0] arc_mask_q;
  logic [5:0]  arc_length;
  logic [4:0]  arc_centre;
  logic [31:0] arc_run;
  logic [5:0]  arc_half_codes;
  logic        unused_arc_busy;

  logic [31:0] lane_mask;
  logic        lane_on;                        // the arc's lane takes part
  logic [Lanes-1:0] lane_next;

  assign lane_on   = |(lanes_q & lane_q);
  assign lane_next = {lane_q[Lanes-2:0], lane_q[Lanes-1]};

  always_comb begin
    lane_mask = '0;
    for (int l = 0; l < Lanes; l++) lane_mask = lane_mask | (mask_q[l] & {32{lane_q[l]}});
    arc_mask = arc_final_q ? overlap_q : lane_mask;
    if (state_q == ClockArcStart) begin
      unique case (clock_arc_q)
        ArcEvenAll: arc_mask = overlap_q;
        ArcOddAll:  arc_mask = overlap_odd_q;
        default:    arc_mask = lane_mask;
      endcase
    end
  end

  wphy_arc u_arc (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (arc_start_q),
    .mask   (arc_mask_q),
    .busy   (unused_arc_busy),
    .done   (arc_done),
    .length (arc_length),
    .centre (arc_centre),
    .run    (arc_run)
  );

  assign arc_half_codes = (arc_length == 6'd32) ? 6'd32 : {arc_centre, 1'b0} + 6'(~arc_length[0]);

  // CANDIDATE POST OF THE LONG-MODE COMPARISON
  function automatic logic [2:0] candidate_post(input logic [2:0] mapped, input logic [1:0] candidate);
    unique case (candidate)
      2'd1:    return (mapped == 3'd0) ? mapped : mapped - 3'd1;
      2'd2:    return (mapped == 3'd7) ? mapped : mapped + 3'd1;
      default: return mapped;
    endcase
  endfunction

  function automatic logic candidate_legal(input logic [2:0] mapped, input logic [1:0] candidate);
    unique case (candidate)
      2'd1:    return mapped != 3'd0;
      2'd2:    return mapped != 3'd7;
      default: return 1'b1;
    endcase
  endfunction

  logic        all_done;
  logic        counting_q;                     // the state counts towards the time-out
  logic        unit_ends;
  logic        timed_out_q, timed_out_d;
  fail_e       timeout_fail_q, timeout_fail_d;

  assign all_done = &check_done;

  // TIME-OUT
  // The compare is registered, so it looks one cycle ahead. It is ignored in the cycle after the units were
  // cleared, which is the only way they read 0 with the compare set. The duty FSM and the ZQ FSM keep their
  // own time-outs.
  function automatic logic counts(input state_e state);
    return state != Idle && state != DutyNext && state != DutyWait && state != Zq && state != Clear &&
           state != Finish;
  endfunction

  function automatic logic reached(input logic [15:0] units, input logic last_tick, input logic [15:0] limit);
    return limit != 16'd0 && (units >= limit || (last_tick && units == limit - 16'd1));
  endfunction

  assign unit_ends = counting_q && (tick_q == 8'hff);

  always_comb begin
    if (search_q || compare_q) begin
      timed_out_d    = reached(units_q, unit_ends, timeout_ffe);
      timeout_fail_d = FailFfeTimeout;
    end else if (clocking_q) begin
      timed_out_d    = reached(units_q, unit_ends, timeout_clock);
      timeout_fail_d = FailClockTimeout;
    end else begin
      timed_out_d    = reached(units_q, unit_ends, timeout_phase);
      timeout_fail_d = FailPhaseTimeout;
    end
  end

  // TALLY OF ONE LANE
  logic [7:0]  tally_high_q;
  logic [7:0]  tally_high_next_q;
  logic [8:0]  tally_score_q;


  // The lower 16 bits are summed a nibble at a time for both carries in, and the carries are resolved at the
  // write-back, where the upper byte's increment is chosen too. No carry ripples further than four bits in one
  // cycle, because the mapper builds a slow ripple from a wider add.
  logic [4:0]  nibble_sum [4][2];               // [nibble][carry in]
  logic [4:0]  nibble_sum_q [4][2];
  logic        low_carry;
  logic [15:0] low_sum;

  always_comb begin
    for (int n = 0; n < 4; n++) begin
      nibble_sum[n][0] = {1'b0, op_total_q[n*4 +: 4]} + {1'b0, op_errors_q[n*4 +: 4]};
      nibble_sum[n][1] = {1'b0, op_total_q[n*4 +: 4]} + {1'b0, op_errors_q[n*4 +: 4]} + 5'd1;
      if (op_full_q) begin
        nibble_sum[n][0] = 5'h0f;
        nibble_sum[n][1] = 5'h0f;
      end
    end
  end

  always_comb begin
    logic carry;

    carry = 1'b0;
    for (int n = 0; n < 4; n++) begin
      low_sum[n*4 +: 4] = nibble_sum_q[n][carry][3:0];
      carry             = nibble_sum_q[n][carry][4];
    end
    low_carry = carry;
  end


  // JUDGE OF ONE LANE
  // A setting scores its error-free points, and of two with the same score the one with more errors in total
  // wins: its eye closes more sharply beyond those points, so its crossings spread less and the patterns that
  // PRBS7 lacks close it less. In the comparison the mapped post goes first, so a full tie keeps it.
  logic        judge_win;
  logic        judge_final;
  logic [8:0]  judge_score;
  logic [8:0]  judge_score_q, judge_score_d;
  logic [23:0] judge_total_q, judge_total_d;
  logic [1:0]  judge_pre;
  logic [1:0]  judge_pre_q, judge_pre_d;
  logic [2:0]  judge_post;
  logic [2:0]  judge_post_q, judge_post_d;

  logic        higher_q;
  logic        same_q;
  logic        higher_total_q;
  logic        legal_q;                        // the candidate post exists for this lane
  logic [2:0]  candidate_post_q;
  logic        first_candidate_q;
  logic [8:0]  copy_score_q;
  logic [23:0] copy_total_q;
  logic [8:0]  copy_best_score_q;
  logic [23:0] copy_best_total_q;
  logic [1:0]  copy_best_pre_q;
  logic [2:0]  copy_best_post_q;
  logic        copy_lane_on_q;

  always_comb begin
    if (search_q) begin
      judge_win = higher_q || (same_q && copy_score_q != 9'd0 && higher_total_q);
    end else begin
      judge_win = legal_q && (first_candidate_q || higher_q || (same_q && higher_total_q));
    end
    judge_final   = search_q && (pre_q == 2'd2) && (post_q == 3'd5);
    judge_score   = judge_win ? copy_score_q : copy_best_score_q;
    judge_pre     = (judge_win && search_q) ? pre_q : copy_best_pre_q;
    judge_post    = copy_best_post_q;
    if (judge_win) judge_post = search_q ? post_q : candidate_post_q;
    judge_score_d = judge_final ? 9'd0 : judge_score;
    judge_total_d = judge_final ? 24'd0 : (judge_win ? copy_total_q : copy_best_total_q);
    judge_pre_d   = judge_final ? pre_to_long(judge_pre) : judge_pre;
    judge_post_d  = judge_final ? post_to_long(judge_post) : judge_post;
  end

  // CLOCK TRIM FROM THE EVEN AND ODD CENTRES
  // The odd centre, the skew, its product with the gain, the move and the next trim are registered one after
  // the other. The move is the product halved and rounded away from zero. Once the skew has changed sign it is
  // quartered instead, because near the centre the scan's half-code steps make the trim swing between two codes
  // on either side of the best.
  logic [5:0]         magnitude_q, magnitude_d;  // of the skew
  logic [7:0]         size;
  logic               damped_now;
  logic signed [10:0] trim_next;
  logic [2:0]         passes;
  logic               skew_small;
  logic               skew_fine;

  assign size           = damped_now ? 8'((product_q + 9'd2) >> 2) : 8'((product_q + 9'd1) >> 1);
  assign move_d         = (clock_skew_q < 0) ? -$signed({1'b0, size}) : $signed({1'b0, size});
  assign trim_next      = $signed({6'd0, clock_trim_q}) + 11'(move_q);
  assign passes         = {1'b0, clock_passes} + 3'd1;
  assign skew_small     = (clock_skew_q == 6'sd0);
  assign damped_now     = damped_q || (clock_pass_q != 2'd0 && odd_late_q != (clock_skew_q > 0));
  assign skew_fine      = (clock_skew_q >= -6'sd1) && (clock_skew_q <= 6'sd1);

  // The clock trim stays within 1 to 30. It fails only when it sits at a limit and the centres still differ by a
  // whole phase code or more the way it cannot go, because half a code is the scan's own resolution.
  assign at_limit_d  = (trim_next < 11'sd1 && clock_trim_q == 5'd1) || (trim_next > 11'sd30 && clock_trim_q == 5'd30);
  assign trim_next_d = (trim_next < 11'sd1) ? 5'd1 : (trim_next > 11'sd30) ? 5'd30 : 5'(trim_next);

  // HALF-CODE STEP OF THE CENTRING
  // An overlap of an even number of codes has its centre between two codes. Through the AC-coupled clk_rx a trim
  // step moves both sampler clocks by about half its duty step and their spacing by only a fifth of it, so the
  // clock trim serves as the half code. No code moves an edge earlier: codes above 16 delay one ck1g edge and
  // codes below 16 the other, so a move towards 16 brings the clocks earlier and a move away from it later. The
  // later of the two codes is taken with the trim moved towards 16 by half_trim steps, stopping at 16; a trim at 16
  // keeps the earlier code and moves up, to 31 at most.
  logic [4:0] trim_less;   // low four bits less half_trim, borrow in bit 4
  logic [4:0] trim_more;   // low four bits plus half_trim, carry in bit 4
  logic [4:0] centred_trim;
  logic       half_step;
  logic       half_later;
  logic [4:0] centred_phase;

  assign trim_less     = {1'b0, clock_trim_q[3:0]} - {1'b0, half_trim};
  assign trim_more     = {1'b0, clock_trim_q[3:0]} + {1'b0, half_trim};
  assign half_step     = !arc_length[0] && arc_length != 6'd32 && half_trim != 4'd0;
  assign half_later    = half_step && clock_trim_q != 5'd16;
  assign centred_phase = arc_centre + {4'd0, half_later};
  always_comb begin
    if (!clock_trim_q[4])                centred_trim = trim_more[4] ? 5'd16 : trim_more;
    else if (clock_trim_q[3:0] == 4'd0)  centred_trim = {1'b1, half_trim};
    else                                 centred_trim = {1'b1, trim_less[4] ? 4'd0 : trim_less[3:0]};
  end

  always_comb begin
    state_d        = state_q;
    step_d         = step_q;
    mode_d         = mode_q;
    lanes_d        = lanes_q;
    pre_d          = pre_q;
    post_d         = post_q;
    phase_d        = phase_q;
    offset_d       = offset_q;
    candidate_d    = candidate_q;
    settle_d       = settle_q;
    tick_d         = tick_q;
    units_d        = units_q;
    lane_d         = lane_q;
    overlap_d      = overlap_q;
    arc_final_d    = arc_final_q;
    done_d         = done_q;
    fail_d         = fail_q;
    result_phase_d = result_phase_q;
    load_link_d    = 1'b0;
    path_d         = path_q;
    lead_d         = lead_q;
    clock_arc_d    = clock_arc_q;
    overlap_odd_d  = overlap_odd_q;
    even_centre_d  = even_centre_q;
    odd_centre_d   = odd_centre_q;
    clock_pass_d   = clock_pass_q;
    damped_d       = damped_q;
    odd_late_d     = odd_late_q;
    odd_half_d     = odd_half_q;
    clock_trim_d   = clock_trim_q;
    clock_skew_d   = clock_skew_q;
    product_d      = product_q;
    magnitude_d    = magnitude_q;
    judged_d       = judged_q;
    walk_read_d    = walk_read_q << 1;
    walk_compare_d = walk_read_q;
    walk_verdict_d = walk_judge_q ? walk_compare_q : '0;
    walk_write_d   = walk_judge_q ? walk_verdict_q : walk_compare_q;
    walk_judge_d   = walk_judge_q;
    walk_clear_d   = walk_clear_q;
    tally_phase_d  = tally_phase_q;
    tally_scores_d = tally_scores_q;
    tally_masks_d  = tally_masks_q;
    judge_failed_d = judge_failed_q;
    zq_start       = 1'b0;
    arc_start      = 1'b0;
    duty_start     = 1'b0;
    clock_load     = trim_load_q;
    trim_load_d    = 1'b0;
    for (int l = 0; l < Lanes; l++) begin
      score_d[l]       = score_q[l];
      total_d[l]       = total_q[l];
      best_score_d[l]  = best_score_q[l];
      best_total_d[l]  = best_total_q[l];
      best_pre_d[l]    = best_pre_q[l];
      best_post_d[l]   = best_post_q[l];
      mapped_post_d[l] = mapped_post_q[l];
      mask_d[l]        = mask_q[l];
    end

    // TIME-OUT IN UNITS OF 256 CYCLES
    if (counting_q) tick_d = tick_q + 8'd1;
    if (unit_ends) units_d = units_q + 16'd1;

    // WRITE-BACK OF THE WALKED LANE
    for (int l = 0; l < Lanes; l++) begin
      if (walk_write_q[l] && walk_clear_q) begin
        score_d[l]      = '0;
        total_d[l]      = '0;
        best_score_d[l] = '0;
        best_total_d[l] = '0;
        best_pre_d[l]   = '0;
        best_post_d[l]  = '0;
      end else if (walk_write_q[l] && walk_judge_q) begin
        score_d[l]      = '0;
        total_d[l]      = '0;
        best_score_d[l] = judge_score_q;
        best_total_d[l] = judge_total_q;
        best_pre_d[l]   = judge_pre_q;
        best_post_d[l]  = judge_post_q;
        if (judge_final_q) mapped_post_d[l] = judge_post_q;
      end else if (walk_write_q[l]) begin
        if (tally_scores_q) begin
          score_d[l] = tally_score_q;
          total_d[l] = {low_carry ? tally_high_next_q : tally_high_q, low_sum};
        end
        if (tally_masks_q) mask_d[l][tally_phase_q] = clean_q[l];
      end
    end
    if (|walk_verdict_q && copy_lane_on_q && judge_score == 9'd0) judge_failed_d = 1'b1;

    unique case (state_q)
      Idle: begin
        if (start) begin
          mode_d  = mode;
          lanes_d = lanes;
          done_d  = 1'b0;
          fail_d  = FailNone;
          path_d  = '0;
          lead_d  = {duty_settle, 2'b00};
          if (skip_duty) begin
            step_d   = StepZqPd;
            zq_start = 1'b1;
            state_d  = Zq;
          end else begin
            step_d  = StepDuty;
            state_d = DutyNext;
          end
        end
      end

      // DUTY TRIM OF EACH PARTICIPATING LANE, THEN OF THE CLOCK PATH
      // A lane's detector starts from a rail, because the lane sent no clock pattern before this step, so
      // the first search waits four settle times.
      DutyNext: begin
        if (!lead_over_q) begin
          lead_d = lead_q - 10'd1;
        end else if (path_q > ClockPath) begin
          step_d   = StepZqPd;
          zq_start = 1'b1;
          state_d  = Zq;
        end else if (path_q != ClockPath && (path_q >= 4'(Lanes) || !lanes_q[path_q[2:0]])) begin
          path_d = path_q + 4'd1;
        end else begin
          duty_start = 1'b1;
          state_d    = DutyWait;
        end
      end

      DutyWait: begin
        if (duty_done) begin
          if (duty_fail == DutyTimeout) begin
            fail_d  = FailDutyTimeout;
            state_d = Finish;
          end else if (duty_fail != DutyNone) begin
            fail_d  = FailDutyEnd;
            state_d = Finish;
          end else begin
            path_d  = path_q + 4'd1;
            state_d = DutyNext;
          end
        end
      end

      Zq: begin
        if (zq_done) begin
          if (zq_fail != 3'd0) begin
            fail_d  = fail_e'({1'b0, zq_fail});
            state_d = Finish;
          end else if (mode_q == ModeLong || mode_q == ModeShort) begin
            walk_read_d  = Lanes'(1);
            walk_judge_d = 1'b0;
            walk_clear_d = 1'b1;
            state_d      = Clear;
          end else begin
            state_d = Finish;
          end
        end
      end

      // Short mode's first point runs at the cleared taps, so it settles after the clear walk.
      Clear: begin
        if (walk_idle) begin
          tick_d       = '0;
          units_d      = '0;
          phase_d      = '0;
          settle_d     = settle_words;
          clock_pass_d = '0;
          damped_d     = 1'b0;
          clock_trim_d = clock_trim_start;
          state_d      = Settle;
          if (mode_q == ModeLong) begin
            step_d   = StepSearch;
            pre_d    = '0;
            post_d   = '0;
            offset_d = -4'sd4;
          end else begin
            step_d = StepClock;
            if (skip_clock) step_d = StepScan;
          end
        end
      end

      // ONE POINT: SETTLE, ALIGN AND COUNT IN EVERY LANE
      // The tally walk of the previous point must have read every lane before the next check can change the
      // errors.
      Settle: begin
        if (settle_q != 8'd0) begin
          settle_d = settle_q - 8'd1;
        end else if (!walk_reading_q) begin
          state_d = Check;
        end
      end

      Check: state_d = Wait;

      // The next point starts while the lanes of this one are tallied.
      Wait: begin
        if (all_done) begin
          walk_read_d    = Lanes'(1);
          walk_judge_d   = 1'b0;
          walk_clear_d   = 1'b0;
          tally_phase_d  = phase_q;
          tally_scores_d = search_q || compare_q;
          tally_masks_d  = (step_q == StepClock || step_q == StepScan);
          state_d        = Next;
        end
      end

      Next: begin
        settle_d = settle_words;
        state_d  = Settle;
        unique case (step_q)
          StepSearch: begin
            offset_d = offset_q + 4'sd1;
            if (offset_q == 4'sd4) begin
              offset_d = -4'sd4;
              phase_d  = phase_q + 5'd1;
              if (phase_q == 5'd31) state_d = Judge;
            end
          end
          // The last point runs at the trained codes, so ERRORS and LATENCY show them.
          StepCentre: begin
            load_link_d = 1'b1;
            state_d     = Finish;
          end
          default: begin
            phase_d = phase_q + 5'd1;
            if (phase_q == 5'd31) state_d = Judge;
          end
        endcase
      end

      // END OF A SETTING OR SCAN
      // The judge walk waits for the tally walk of the last point.
      Judge: begin
        if (walk_idle) begin
          if ((search_q || compare_q) && !judged_q) begin
            walk_read_d    = Lanes'(1);
            walk_judge_d   = 1'b1;
            walk_clear_d   = 1'b0;
            judge_failed_d = 1'b0;
            judged_d       = 1'b1;
          end else begin
            judged_d = 1'b0;
            state_d  = Decide;
          end
        end
      end

      Decide: begin
        settle_d = settle_words;
        state_d  = Settle;
        unique case (step_q)
          StepSearch: begin
            post_d = post_q + 3'd1;
            if (post_q == 3'd5) begin
              post_d = '0;
              pre_d  = pre_q + 2'd1;
              if (pre_q == 2'd2) begin
                if (judge_failed_q) begin
                  fail_d  = FailNoErrorFree;
                  state_d = Finish;
                end else begin
                  step_d      = StepCompare;
                  candidate_d = '0;
                end
              end
            end
          end

          StepCompare: begin
            candidate_d = candidate_q + 2'd1;
            if (candidate_q == 2'd2) begin
              step_d       = StepClock;
              tick_d       = '0;
              units_d      = '0;
              clock_pass_d = '0;
              damped_d     = 1'b0;
              clock_trim_d = clock_trim_start;
              if (skip_clock) step_d = StepScan;
              if (judge_failed_q) begin
                fail_d  = FailNoErrorFree;
                state_d = Finish;
              end
            end
          end

          // The lanes' even runs are found between the two scans of a pass, so one mask serves both.
          StepClock: begin
            state_d = ClockArcStart;
            if (!odd_half_q) begin
              clock_arc_d   = ArcEven;
              lane_d        = Lanes'(1);
              overlap_d     = '1;
              overlap_odd_d = '1;
            end
          end

          default: begin
            step_d      = StepCentre;
            lane_d      = Lanes'(1);
            overlap_d   = '1;
            arc_final_d = 1'b0;
            state_d     = ArcStart;
          end
        endcase
      end

      // OVERLAP OF THE LANES' ERROR-FREE RANGES, THEN ITS CENTRE
      ArcStart: begin
        if (!arc_final_q && !lane_on) begin
          lane_d = lane_next;
          if (lane_q[Lanes-1]) arc_final_d = 1'b1;
        end else begin
          arc_start = 1'b1;
          state_d   = ArcWait;
        end
      end

      ArcWait: begin
        if (arc_done) begin
          state_d = ArcStart;
          if (arc_final_q) begin
            if (arc_length == 6'd0) begin
              fail_d  = FailNoOverlap;
              state_d = Finish;
            end else begin
              result_phase_d = centred_phase;
              phase_d        = centred_phase;
              settle_d       = settle_words;
              state_d        = Settle;
              if (half_step) begin
                clock_trim_d = centred_trim;
                trim_load_d  = 1'b1;
              end
            end
          end else if (arc_length == 6'd0) begin
            fail_d  = FailNoErrorFree;
            state_d = Finish;
          end else begin
            overlap_d = overlap_q & arc_run;
            lane_d    = lane_next;
            if (lane_q[Lanes-1]) arc_final_d = 1'b1;
          end
        end
      end

      // EVEN AND ODD OVERLAPS OF THE LANES' RUNS, THEN THEIR CENTRES
      ClockArcStart: begin
        if (clock_arc_q == ArcOdd && !odd_half_q) begin
          odd_half_d = 1'b1;
          settle_d   = settle_words;
          state_d    = Settle;
        end else if (!clock_arc_q[1] && !lane_on) begin
          lane_d = lane_next;
          if (lane_q[Lanes-1]) clock_arc_d = clock_arc_q + 2'd1;
        end else begin
          arc_start = 1'b1;
          state_d   = ClockArcWait;
        end
      end

      ClockArcWait: begin
        if (arc_done) begin
          state_d     = ClockArcStart;
          clock_arc_d = clock_arc_q + 2'd1;
          if (!clock_arc_q[1]) begin
            lane_d = lane_next;
            if (!lane_q[Lanes-1]) clock_arc_d = clock_arc_q;
          end
          if (arc_length == 6'd0) begin
            fail_d  = FailNoErrorFree;
            state_d = Finish;
            if (clock_arc_q[1]) fail_d = FailNoOverlap;
          end else begin
            unique case (clock_arc_q)
              ArcEven: overlap_d = overlap_q & arc_run;
              ArcOdd:  overlap_odd_d = overlap_odd_q & arc_run;
              ArcEvenAll: even_centre_d = arc_half_codes;
              default: begin
                odd_centre_d = arc_half_codes;
                state_d      = ClockSkew;
              end
            endcase
          end
        end
      end

      ClockSkew: begin
        clock_skew_d = $signed(odd_centre_q - even_centre_q);
        magnitude_d  = (clock_skew_d < 0) ? 6'(-clock_skew_d) : 6'(clock_skew_d);
        state_d      = ClockProduct;
      end

      ClockProduct: begin
        product_d = 9'(magnitude_q * clock_gain);
        state_d   = ClockSize;
      end

      ClockSize: state_d = ClockTrim;

      ClockTrim: state_d = ClockJudge;

      ClockJudge: begin
        settle_d   = settle_words;
        state_d    = Settle;
        odd_half_d = 1'b0;
        if (at_limit_q && !skew_fine) begin
          fail_d  = FailClockEnd;
          state_d = Finish;
        end else if (skew_small || at_limit_q || {1'b0, clock_pass_q} + 3'd1 >= passes) begin
          clock_load = 1'b1;
          step_d     = StepScan;
          tick_d     = '0;
          units_d    = '0;
        end else begin
          clock_trim_d = trim_next_q;
          clock_pass_d = clock_pass_q + 2'd1;
          damped_d     = damped_now;
          odd_late_d   = (clock_skew_q > 0);
        end
      end

      // A clock step left between its scans must not start the next training with the odd sampler.
      Finish: begin
        done_d     = 1'b1;
        step_d     = StepIdle;
        state_d    = Idle;
        odd_half_d = 1'b0;
        judged_d   = 1'b0;
      end

      default: state_d = Idle;
    endcase

    if (timed_out_q && counting_q && units_q != 16'd0) begin
      fail_d  = timeout_fail_q;
      state_d = Finish;
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q         <= Idle;
      step_q          <= StepIdle;
      search_q        <= 1'b0;
      compare_q       <= 1'b0;
      clocking_q      <= 1'b0;
      samplers_q      <= 2'd3;
      mode_q          <= ModeLong;
      lanes_q         <= '0;
      pre_q           <= '0;
      post_q          <= '0;
      phase_q         <= '0;
      offset_q        <= '0;
      candidate_q     <= '0;
      settle_q        <= '0;
      tick_q          <= '0;
      units_q         <= '0;
      lane_q          <= Lanes'(1);
      overlap_q       <= '0;
      arc_final_q     <= 1'b0;
      done_q          <= 1'b0;
      fail_q          <= FailNone;
      result_phase_q  <= '0;
      load_link_q     <= 1'b0;
      free_start_q    <= 1'b0;
      path_q          <= '0;
      lead_q          <= '0;
      lead_over_q     <= 1'b1;
      clock_arc_q     <= '0;
      overlap_odd_q   <= '0;
      even_centre_q   <= '0;
      odd_centre_q    <= '0;
      clock_pass_q    <= '0;
      damped_q        <= 1'b0;
      odd_late_q      <= 1'b0;
      odd_half_q      <= 1'b0;
      clock_trim_q    <= 5'd16;
      clock_skew_q    <= '0;
      product_q       <= '0;
      move_q          <= '0;
      magnitude_q     <= '0;
      trim_next_q     <= '0;
      trim_load_q     <= 1'b0;
      at_limit_q      <= 1'b0;
      judged_q        <= 1'b0;
      arc_start_q     <= 1'b0;
      arc_mask_q      <= '0;
      timed_out_q     <= 1'b0;
      timeout_fail_q  <= FailNone;
      walk_read_q     <= '0;
      walk_compare_q  <= '0;
      walk_verdict_q  <= '0;
      higher_q        <= 1'b0;
      same_q          <= 1'b0;
      higher_total_q  <= 1'b0;
      legal_q           <= 1'b0;
      candidate_post_q  <= '0;
      first_candidate_q <= 1'b0;
      copy_score_q      <= '0;
      copy_total_q      <= '0;
      copy_best_score_q <= '0;
      copy_best_total_q <= '0;
      copy_best_pre_q   <= '0;
      copy_best_post_q  <= '0;
      copy_lane_on_q    <= 1'b0;
      walk_reading_q  <= 1'b0;
      walk_busy_q     <= 1'b0;
      counting_q      <= 1'b0;
      walk_write_q    <= '0;
      judge_final_q   <= 1'b0;
      judge_score_q   <= '0;
      judge_total_q   <= '0;
      judge_pre_q     <= '0;
      judge_post_q    <= '0;
      for (int n = 0; n < 4; n++) begin
        nibble_sum_q[n][0] <= '0;
        nibble_sum_q[n][1] <= '0;
      end
      tally_high_q      <= '0;
      tally_high_next_q <= '0;
      tally_score_q   <= '0;
      walk_judge_q    <= 1'b0;
      walk_clear_q    <= 1'b0;
      tally_phase_q   <= '0;
      tally_scores_q  <= 1'b0;
      tally_masks_q   <= 1'b0;
      judge_failed_q  <= 1'b0;
      op_score_q      <= '0;
      op_total_q      <= '0;
      op_full_q       <= 1'b0;
      op_errors_q     <= '0;
      op_clean_q      <= 1'b0;
      clean_q         <= '0;
      op_best_score_q <= '0;
      op_best_total_q <= '0;
      op_best_pre_q   <= '0;
      op_best_post_q  <= '0;
      op_mapped_q     <= '0;
      op_lane_on_q    <= 1'b0;
      for (int l = 0; l < Lanes; l++) begin
        score_q[l]       <= '0;
        total_q[l]       <= '0;
        best_score_q[l]  <= '0;
        best_total_q[l]  <= '0;
        best_pre_q[l]    <= '0;
        best_post_q[l]   <= '0;
        mapped_post_q[l] <= '0;
        mask_q[l]        <= '0;
      end
    end else begin
      state_q         <= state_d;
      step_q          <= step_d;
      search_q        <= (step_d == StepSearch);
      compare_q       <= (step_d == StepCompare);
      clocking_q      <= (step_d == StepClock);
      samplers_q      <= (step_d != StepClock) ? 2'd3 : (odd_half_d ? 2'd2 : 2'd1);
      mode_q          <= mode_d;
      lanes_q         <= lanes_d;
      pre_q           <= pre_d;
      post_q          <= post_d;
      phase_q         <= phase_d;
      offset_q        <= offset_d;
      candidate_q     <= candidate_d;
      settle_q        <= settle_d;
      tick_q          <= tick_d;
      units_q         <= units_d;
      lane_q          <= lane_d;
      overlap_q       <= overlap_d;
      arc_final_q     <= arc_final_d;
      done_q          <= done_d;
      fail_q          <= fail_d;
      result_phase_q  <= result_phase_d;
      load_link_q     <= load_link_d;
      free_start_q    <= free_check && state_q == Idle && !start && !free_start_q && !(|check_busy);
      path_q          <= path_d;
      lead_q          <= lead_d;
      lead_over_q     <= (lead_d == 10'd0);
      clock_arc_q     <= clock_arc_d;
      overlap_odd_q   <= overlap_odd_d;
      even_centre_q   <= even_centre_d;
      odd_centre_q    <= odd_centre_d;
      clock_pass_q    <= clock_pass_d;
      damped_q        <= damped_d;
      odd_late_q      <= odd_late_d;
      odd_half_q      <= odd_half_d;
      clock_trim_q    <= clock_trim_d;
      clock_skew_q    <= clock_skew_d;
      product_q       <= product_d;
      move_q          <= move_d;
      magnitude_q     <= magnitude_d;
      trim_next_q     <= trim_next_d;
      trim_load_q     <= trim_load_d;
      at_limit_q      <= at_limit_d;
      judged_q        <= judged_d;
      arc_start_q     <= arc_start;
      arc_mask_q      <= arc_mask;
      timed_out_q     <= timed_out_d;
      timeout_fail_q  <= timeout_fail_d;
      walk_read_q     <= walk_read_d;
      walk_compare_q  <= walk_compare_d;
      walk_verdict_q  <= walk_verdict_d;
      higher_q        <= (op_score_q > op_best_score_q);
      same_q          <= (op_score_q == op_best_score_q);
      higher_total_q  <= (op_total_q > op_best_total_q);
      legal_q           <= candidate_legal(op_mapped_q, candidate_q);
      candidate_post_q  <= candidate_post(op_mapped_q, candidate_q);
      first_candidate_q <= (candidate_q == 2'd0);
      copy_score_q      <= op_score_q;
      copy_total_q      <= op_total_q;
      copy_best_score_q <= op_best_score_q;
      copy_best_total_q <= op_best_total_q;
      copy_best_pre_q   <= op_best_pre_q;
      copy_best_post_q  <= op_best_post_q;
      copy_lane_on_q    <= op_lane_on_q;
      walk_reading_q  <= |walk_read_d;
      walk_busy_q     <= |{walk_read_d, walk_compare_d, walk_verdict_d, walk_write_d};
      counting_q      <= counts(state_d);
      walk_write_q    <= walk_write_d;
      judge_final_q   <= judge_final;
      judge_score_q   <= judge_score_d;
      judge_total_q   <= judge_total_d;
      judge_pre_q     <= judge_pre_d;
      judge_post_q    <= judge_post_d;
      for (int n = 0; n < 4; n++) begin
        nibble_sum_q[n][0] <= nibble_sum[n][0];
        nibble_sum_q[n][1] <= nibble_sum[n][1];
      end
      tally_high_q      <= op_full_q ? 8'hff : op_total_q[23:16];
      tally_high_next_q <= op_full_q ? 8'hff : op_total_q[23:16] + 8'd1;
      tally_score_q   <= op_score_q + 9'(op_clean_q);
      walk_judge_q    <= walk_judge_d;
      walk_clear_q    <= walk_clear_d;
      tally_phase_q   <= tally_phase_d;
      tally_scores_q  <= tally_scores_d;
      tally_masks_q   <= tally_masks_d;
      judge_failed_q  <= judge_failed_d;
      op_score_q      <= op_score_d;
      op_total_q      <= op_total_d;
      op_full_q       <= op_full_d;
      op_errors_q     <= op_errors_d;
      op_clean_q      <= op_clean_d;
      clean_q         <= clean_d;
      op_best_score_q <= op_best_score_d;
      op_best_total_q <= op_best_total_d;
      op_best_pre_q   <= op_best_pre_d;
      op_best_post_q  <= op_best_post_d;
      op_mapped_q     <= op_mapped_d;
      op_lane_on_q    <= op_lane_on_d;
      for (int l = 0; l < Lanes; l++) begin
        score_q[l]       <= score_d[l];
        total_q[l]       <= total_d[l];
        best_score_q[l]  <= best_score_d[l];
        best_total_q[l]  <= best_total_d[l];
        best_pre_q[l]    <= best_pre_d[l];
        best_post_q[l]   <= best_post_d[l];
        mapped_post_q[l] <= mapped_post_d[l];
        mask_q[l]        <= mask_d[l];
      end
    end
  end

  // LINK SETTINGS
  always_comb begin
    link_mode   = ModeCalibrate;
    link_offset = '0;
    unique case (step_q)
      StepSearch: begin
        link_mode   = ModeMargin;
        link_offset = offset_q;
      end
      StepCompare, StepClock, StepScan, StepCentre: begin
        link_mode = ModeLong;
        if (mode_q == ModeShort) link_mode = ModeShort;
      end
      default: ;
    endcase

    for (int l = 0; l < Lanes; l++) begin
      if (search_q) begin
        link_pre[l*2 +: 2]  = pre_q;
        link_post[l*3 +: 3] = post_q;
      end else if (compare_q) begin
        link_pre[l*2 +: 2]  = best_pre_q[l];
        link_post[l*3 +: 3] = candidate_post(mapped_post_q[l], candidate_q);
      end else begin
        link_pre[l*2 +: 2]  = best_pre_q[l];
        link_post[l*3 +: 3] = best_post_q[l];
      end
      result_pre[l*2 +: 2]  = best_pre_q[l];
      result_post[l*3 +: 3] = best_post_q[l];
    end
  end

  // OUTPUTS
  always_comb begin
    step = step_q;
    if (state_q == Zq && zq_pu_on) begin
      step = StepZqPu;
    end else if (state_q == Zq) begin
      step = StepZqPd;
    end
  end

  assign busy         = (state_q != Idle);
  assign link_phase   = phase_q;
  assign check_start  = (state_q == Check) || free_start_q;
  assign done         = done_q;
  assign fail         = fail_q;
  assign load_link    = load_link_q;
  assign result_phase = result_phase_q;

  assign duty_step       = (state_q == DutyNext || state_q == DutyWait) && path_q <= ClockPath;
  // The same value as !clocking_q ? 3 : (odd_half_q ? 2 : 1), registered apart, so the buffer tree that takes
  // the selection to every lane's checker stays off odd_half_q, which the sequencer's next state reads.
  assign check_samplers  = samplers_q;
  assign duty_path       = path_q;
  assign clock_trim_on   = clocking_q;
  assign link_clock_trim = clock_trim_q;
  assign clock_skew      = clock_skew_q;

endmodule
