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
  input  logic [1:0]          clock_passes,    // passes at most, 0 acts as 1
  input  logic [15:0]         timeout_clock,
  input  logic [4:0]          clock_trim_start,
  output logic                clock_trim_on,   // link_clock_trim drives the clock path
  output logic [4:0]          link_clock_trim,
  output logic                clock_load,      // the clock step ended well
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

  typedef enum logic [3:0] {
    Idle,
    DutyNext,
    DutyWait,
    Zq,
    Settle,
    Check,
    Wait,
    Tally,
    Judge,
    ArcStart,
    ArcWait,
    ClockArcStart,
    ClockArcWait,
    ClockJudge,
    Finish
  } state_e;

  localparam logic [23:0] TotalMax  = 24'hffffff;
  localparam logic [3:0]  ClockPath = 4'd8;
  localparam logic [4:0]  EvenAll   = 5'(2 * Lanes);       // arc of the even samplers' overlap
  localparam logic [4:0]  OddAll    = 5'(2 * Lanes + 1);

  state_e            state_q, state_d;
  step_e             step_q, step_d;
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
  logic [2:0]        lane_q, lane_d;
  logic [31:0]       overlap_q, overlap_d;
  logic              arc_final_q, arc_final_d;
  logic              done_q, done_d;
  fail_e             fail_q, fail_d;
  logic [4:0]        result_phase_q, result_phase_d;
  logic              load_link_q, load_link_d;
  logic              free_start_q;
  logic [3:0]        path_q, path_d;
  logic [9:0]        lead_q, lead_d;               // clock pattern before the first duty search
  logic [4:0]        clock_arc_q, clock_arc_d;     // lanes' even runs, their odd runs, then both overlaps
  logic [31:0]       overlap_odd_q, overlap_odd_d;
  logic [5:0]        even_centre_q, even_centre_d; // in half codes
  logic [1:0]        clock_pass_q, clock_pass_d;
  logic              damped_q, damped_d;           // a pass has seen the skew change sign
  logic              odd_late_q, odd_late_d;       // sign of the previous pass's skew
  logic              odd_half_q, odd_half_d;       // second scan of a clock pass, odd sampler alone
  logic [4:0]        clock_trim_q, clock_trim_d;
  logic signed [5:0] clock_skew_q, clock_skew_d;

  // PER-LANE SCORES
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
  logic [31:0] mask_q [Lanes];                 // error-free codes, the even sampler's alone in the clock step
  logic [31:0] mask_d [Lanes];
  logic [31:0] mask_odd_q [Lanes];
  logic [31:0] mask_odd_d [Lanes];

  // ARC FINDER
  logic        arc_start;
  logic        arc_done;
  logic [31:0] arc_mask;
  logic [5:0]  arc_length;
  logic [4:0]  arc_centre;
  logic [31:0] arc_run;
  logic        unused_arc_busy;

  // Lane of a clock-step arc
  logic [2:0] clock_lane;

  assign clock_lane = (clock_arc_q < 5'(Lanes)) ? clock_arc_q[2:0] : 3'(clock_arc_q - 5'(Lanes));

  always_comb begin
    arc_mask = arc_final_q ? overlap_q : mask_q[lane_q];
    if (state_q == ClockArcStart || state_q == ClockArcWait) begin
      if (clock_arc_q == EvenAll) begin
        arc_mask = overlap_q;
      end else if (clock_arc_q == OddAll) begin
        arc_mask = overlap_odd_q;
      end else if (clock_arc_q < 5'(Lanes)) begin
        arc_mask = mask_q[clock_lane];
      end else begin
        arc_mask = mask_odd_q[clock_lane];
      end
    end
  end

  wphy_arc u_arc (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (arc_start),
    .mask   (arc_mask),
    .busy   (unused_arc_busy),
    .done   (arc_done),
    .length (arc_length),
    .centre (arc_centre),
    .run    (arc_run)
  );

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
  logic        timed_out;
  logic [15:0] timeout;
  logic        last_lane;

  assign all_done  = &check_done;
  assign timed_out = (timeout != 16'd0) && (units_q >= timeout);
  assign last_lane = (lane_q == 3'(Lanes - 1));

  always_comb begin
    unique case (step_q)
      StepSearch, StepCompare: timeout = timeout_ffe;
      StepClock:               timeout = timeout_clock;
      default:                 timeout = timeout_phase;
    endcase
  end

  // The duty FSM and the ZQ FSM keep their own time-outs.
  logic counting;

  assign counting = (state_q != Idle && state_q != DutyNext && state_q != DutyWait && state_q != Zq &&
                     state_q != Finish);

  // CLOCK TRIM FROM THE EVEN AND ODD CENTRES
  // The correction is the odd less even centre times the gain, halved and rounded away from zero. Once the
  // skew has changed sign it is quartered instead, because near the centre the scan's half-code steps make the
  // trim swing between two codes on either side of the best.
  logic signed [5:0]  skew_now;
  logic signed [10:0] product;
  logic [10:0]        magnitude;
  logic signed [10:0] halved;
  logic signed [10:0] quartered;
  logic signed [10:0] size;
  logic               damped_now;
  logic signed [10:0] correction;
  logic signed [10:0] trim_next;
  logic [5:0]         odd_centre;
  logic [1:0]         passes;
  logic               skew_small;
  logic               skew_fine;
  logic               at_limit;
  logic [4:0]         clock_trim_clamped;

  assign odd_centre = (arc_length == 6'd32) ? 6'd32 : {arc_centre, 1'b0} + 6'(~arc_length[0]);
  assign skew_now   = $signed(odd_centre - even_centre_q);
  assign product    = 11'(skew_now) * $signed({7'd0, clock_gain});
  assign magnitude  = (product < 0) ? 11'(-product) : 11'(product);
  assign halved     = $signed(11'((magnitude + 11'd1) >> 1));
  assign quartered  = $signed(11'((magnitude + 11'd2) >> 2));
  assign size       = damped_now ? quartered : halved;
  assign correction = (product < 0) ? -size : size;
  assign trim_next  = $signed({6'd0, clock_trim_q}) + correction;
  assign passes     = (clock_passes == 2'd0) ? 2'd1 : clock_passes;
  assign skew_small = (skew_now == 6'sd0);
  assign damped_now = damped_q || (clock_pass_q != 2'd0 && odd_late_q != (skew_now > 0));
  assign skew_fine  = (skew_now >= -6'sd1) && (skew_now <= 6'sd1);

  // The clock trim stays within 1 to 30. It fails only when it sits at a limit and the centres still differ by a
  // whole phase code or more the way it cannot go, because half a code is the scan's own resolution.
  assign at_limit = (trim_next < 11'sd1 && clock_trim_q == 5'd1) || (trim_next > 11'sd30 && clock_trim_q == 5'd30);
  assign clock_trim_clamped = (trim_next < 11'sd1) ? 5'd1 : (trim_next > 11'sd30) ? 5'd30 : 5'(trim_next);

  always_comb begin
    logic failed;                                // a participating lane has no error-free point

    failed         = 1'b0;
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
    clock_pass_d   = clock_pass_q;
    damped_d       = damped_q;
    odd_late_d     = odd_late_q;
    odd_half_d     = odd_half_q;
    clock_trim_d   = clock_trim_q;
    clock_skew_d   = clock_skew_q;
    zq_start       = 1'b0;
    arc_start      = 1'b0;
    duty_start     = 1'b0;
    clock_load     = 1'b0;
    for (int l = 0; l < Lanes; l++) begin
      score_d[l]       = score_q[l];
      total_d[l]       = total_q[l];
      best_score_d[l]  = best_score_q[l];
      best_total_d[l]  = best_total_q[l];
      best_pre_d[l]    = best_pre_q[l];
      best_post_d[l]   = best_post_q[l];
      mapped_post_d[l] = mapped_post_q[l];
      mask_d[l]        = mask_q[l];
      mask_odd_d[l]    = mask_odd_q[l];
    end

    // TIME-OUT IN UNITS OF 256 CYCLES
    if (counting) begin
      tick_d = tick_q + 8'd1;
      if (tick_q == 8'hff) units_d = units_q + 16'd1;
    end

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
        if (lead_q != 10'd0) begin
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
          end else begin
            tick_d       = '0;
            units_d      = '0;
            phase_d      = '0;
            settle_d     = settle_words;
            clock_pass_d = '0;
            damped_d     = 1'b0;
            clock_trim_d = clock_trim_start;
            for (int l = 0; l < Lanes; l++) begin
              score_d[l]      = '0;
              total_d[l]      = '0;
              best_score_d[l] = '0;
              best_total_d[l] = '0;
              best_pre_d[l]   = '0;
              best_post_d[l]  = '0;
              mask_d[l]       = '0;
              mask_odd_d[l]   = '0;
            end
            unique case (mode_q)
              ModeLong: begin
                step_d   = StepSearch;
                pre_d    = '0;
                post_d   = '0;
                offset_d = -4'sd4;
                state_d  = Settle;
              end
              ModeShort: begin
                step_d  = StepClock;
                state_d = Settle;
                if (skip_clock) step_d = StepScan;
              end
              default: state_d = Finish;
            endcase
          end
        end
      end

      // ONE POINT: SETTLE, ALIGN AND COUNT IN EVERY LANE
      Settle: begin
        if (settle_q == 8'd0) begin
          state_d = Check;
        end else begin
          settle_d = settle_q - 8'd1;
        end
      end

      Check: state_d = Wait;

      Wait: begin
        if (all_done) state_d = Tally;
      end

      Tally: begin
        settle_d = settle_words;
        state_d  = Settle;
        for (int l = 0; l < Lanes; l++) begin
          if (step_q == StepClock) begin
            if (odd_half_q) begin
              mask_odd_d[l][phase_q] = (errors[l*16 +: 16] == 16'd0);
            end else begin
              mask_d[l][phase_q] = (errors[l*16 +: 16] == 16'd0);
            end
          end else if (errors[l*16 +: 16] == 16'd0) begin
            score_d[l]            = score_q[l] + 9'd1;
            mask_d[l][phase_q]    = 1'b1;
          end
          if (total_q[l] > TotalMax - 24'h00ffff) begin
            total_d[l] = TotalMax;
          end else begin
            total_d[l] = total_q[l] + {8'd0, errors[l*16 +: 16]};
          end
        end

        unique case (step_q)
          StepSearch: begin
            offset_d = offset_q + 4'sd1;
            if (offset_q == 4'sd4) begin
              offset_d = -4'sd4;
              phase_d  = phase_q + 5'd1;
              if (phase_q == 5'd31) state_d = Judge;
            end
          end
          // A clock pass scans the even samplers and then the odd ones.
          StepClock: begin
            phase_d = phase_q + 5'd1;
            if (phase_q == 5'd31) begin
              odd_half_d = !odd_half_q;
              if (odd_half_q) state_d = Judge;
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
      Judge: begin
        settle_d = settle_words;
        state_d  = Settle;
        for (int l = 0; l < Lanes; l++) begin
          score_d[l] = '0;
          total_d[l] = '0;
        end

        unique case (step_q)
          // A setting scores its error-free points, and the lower total breaks a tie.
          StepSearch: begin
            for (int l = 0; l < Lanes; l++) begin
              if (score_q[l] > best_score_q[l] ||
                  (score_q[l] == best_score_q[l] && score_q[l] != 9'd0 && total_q[l] < best_total_q[l])) begin
                best_score_d[l] = score_q[l];
                best_total_d[l] = total_q[l];
                best_pre_d[l]   = pre_q;
                best_post_d[l]  = post_q;
              end
              if (lanes_q[l] && best_score_d[l] == 9'd0) failed = 1'b1;
            end
            post_d = post_q + 3'd1;
            if (post_q == 3'd5) begin
              post_d = '0;
              pre_d  = pre_q + 2'd1;
              if (pre_q == 2'd2) begin
                if (failed) begin
                  fail_d  = FailNoErrorFree;
                  state_d = Finish;
                end else begin
                  step_d      = StepCompare;
                  candidate_d = '0;
                  for (int l = 0; l < Lanes; l++) begin
                    best_pre_d[l]    = pre_to_long(best_pre_d[l]);
                    mapped_post_d[l] = post_to_long(best_post_d[l]);
                    best_post_d[l]   = mapped_post_d[l];
                    best_score_d[l]  = '0;
                    best_total_d[l]  = '0;
                  end
                end
              end
            end
          end

          // The mapped post goes first, so a full tie keeps it.
          StepCompare: begin
            for (int l = 0; l < Lanes; l++) begin
              if (candidate_legal(mapped_post_q[l], candidate_q) &&
                  (candidate_q == 2'd0 || score_q[l] > best_score_q[l] ||
                   (score_q[l] == best_score_q[l] && total_q[l] < best_total_q[l]))) begin
                best_score_d[l] = score_q[l];
                best_total_d[l] = total_q[l];
                best_post_d[l]  = candidate_post(mapped_post_q[l], candidate_q);
              end
              if (lanes_q[l] && best_score_d[l] == 9'd0) failed = 1'b1;
            end
            candidate_d = candidate_q + 2'd1;
            if (candidate_q == 2'd2) begin
              step_d       = StepClock;
              tick_d       = '0;
              units_d      = '0;
              clock_pass_d = '0;
              damped_d     = 1'b0;
              clock_trim_d = clock_trim_start;
              if (skip_clock) step_d = StepScan;
              for (int l = 0; l < Lanes; l++) begin
                mask_d[l]     = '0;
                mask_odd_d[l] = '0;
              end
            end
            if (candidate_q == 2'd2 && failed) begin
              fail_d  = FailNoErrorFree;
              state_d = Finish;
            end
          end

          StepClock: begin
            clock_arc_d   = '0;
            overlap_d     = '1;
            overlap_odd_d = '1;
            state_d       = ClockArcStart;
          end

          default: begin
            step_d      = StepCentre;
            lane_d      = '0;
            overlap_d   = '1;
            arc_final_d = 1'b0;
            state_d     = ArcStart;
          end
        endcase
      end

      // OVERLAP OF THE LANES' ERROR-FREE RANGES, THEN ITS CENTRE
      ArcStart: begin
        if (!arc_final_q && !lanes_q[lane_q]) begin
          lane_d = lane_q + 3'd1;
          if (last_lane) arc_final_d = 1'b1;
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
              result_phase_d = arc_centre;
              phase_d        = arc_centre;
              settle_d       = settle_words;
              state_d        = Settle;
            end
          end else if (arc_length == 6'd0) begin
            fail_d  = FailNoErrorFree;
            state_d = Finish;
          end else begin
            overlap_d = overlap_q & arc_run;
            lane_d    = lane_q + 3'd1;
            if (last_lane) arc_final_d = 1'b1;
          end
        end
      end

      // EVEN AND ODD OVERLAPS OF THE LANES' RUNS, THEN THEIR CENTRES
      ClockArcStart: begin
        if (clock_arc_q < EvenAll && !lanes_q[clock_lane]) begin
          clock_arc_d = clock_arc_q + 5'd1;
        end else begin
          arc_start = 1'b1;
          state_d   = ClockArcWait;
        end
      end

      ClockArcWait: begin
        if (arc_done) begin
          state_d     = ClockArcStart;
          clock_arc_d = clock_arc_q + 5'd1;
          if (arc_length == 6'd0) begin
            fail_d  = FailNoOverlap;
            state_d = Finish;
            if (clock_arc_q < EvenAll) fail_d = FailNoErrorFree;
          end else if (clock_arc_q == OddAll) begin
            state_d = ClockJudge;
          end else if (clock_arc_q == EvenAll) begin
            even_centre_d = (arc_length == 6'd32) ? 6'd32 : {arc_centre, 1'b0} + 6'(~arc_length[0]);
          end else if (clock_arc_q < 5'(Lanes)) begin
            overlap_d = overlap_q & arc_run;
          end else begin
            overlap_odd_d = overlap_odd_q & arc_run;
          end
        end
      end

      // The odd overlap's arc is still on the run finder's outputs.
      ClockJudge: begin
        clock_skew_d = skew_now;
        settle_d     = settle_words;
        state_d      = Settle;
        for (int l = 0; l < Lanes; l++) begin
          mask_d[l]     = '0;
          mask_odd_d[l] = '0;
        end
        if (at_limit && !skew_fine) begin
          fail_d  = FailClockEnd;
          state_d = Finish;
        end else if (skew_small || at_limit || clock_pass_q + 2'd1 >= passes) begin
          clock_load = 1'b1;
          step_d     = StepScan;
          tick_d     = '0;
          units_d    = '0;
        end else begin
          clock_trim_d = clock_trim_clamped;
          clock_pass_d = clock_pass_q + 2'd1;
          damped_d     = damped_now;
          odd_late_d   = (skew_now > 0);
        end
      end

      Finish: begin
        done_d  = 1'b1;
        step_d  = StepIdle;
        state_d = Idle;
      end

      default: state_d = Idle;
    endcase

    if (timed_out && counting) begin
      unique case (step_q)
        StepSearch, StepCompare: fail_d = FailFfeTimeout;
        StepClock:               fail_d = FailClockTimeout;
        default:                 fail_d = FailPhaseTimeout;
      endcase
      state_d = Finish;
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= Idle;
      step_q         <= StepIdle;
      mode_q         <= ModeLong;
      lanes_q        <= '0;
      pre_q          <= '0;
      post_q         <= '0;
      phase_q        <= '0;
      offset_q       <= '0;
      candidate_q    <= '0;
      settle_q       <= '0;
      tick_q         <= '0;
      units_q        <= '0;
      lane_q         <= '0;
      overlap_q      <= '0;
      arc_final_q    <= 1'b0;
      done_q         <= 1'b0;
      fail_q         <= FailNone;
      result_phase_q <= '0;
      load_link_q    <= 1'b0;
      free_start_q   <= 1'b0;
      path_q         <= '0;
      lead_q         <= '0;
      clock_arc_q    <= '0;
      overlap_odd_q  <= '0;
      even_centre_q  <= '0;
      clock_pass_q   <= '0;
      damped_q       <= 1'b0;
      odd_late_q     <= 1'b0;
      odd_half_q     <= 1'b0;
      clock_trim_q   <= 5'd16;
      clock_skew_q   <= '0;
      for (int l = 0; l < Lanes; l++) begin
        score_q[l]       <= '0;
        total_q[l]       <= '0;
        best_score_q[l]  <= '0;
        best_total_q[l]  <= '0;
        best_pre_q[l]    <= '0;
        best_post_q[l]   <= '0;
        mapped_post_q[l] <= '0;
        mask_q[l]        <= '0;
        mask_odd_q[l]    <= '0;
      end
    end else begin
      state_q        <= state_d;
      step_q         <= step_d;
      mode_q         <= mode_d;
      lanes_q        <= lanes_d;
      pre_q          <= pre_d;
      post_q         <= post_d;
      phase_q        <= phase_d;
      offset_q       <= offset_d;
      candidate_q    <= candidate_d;
      settle_q       <= settle_d;
      tick_q         <= tick_d;
      units_q        <= units_d;
      lane_q         <= lane_d;
      overlap_q      <= overlap_d;
      arc_final_q    <= arc_final_d;
      done_q         <= done_d;
      fail_q         <= fail_d;
      result_phase_q <= result_phase_d;
      load_link_q    <= load_link_d;
      free_start_q   <= free_check && state_q == Idle && !start && !free_start_q && !(|check_busy);
      path_q         <= path_d;
      lead_q         <= lead_d;
      clock_arc_q    <= clock_arc_d;
      overlap_odd_q  <= overlap_odd_d;
      even_centre_q  <= even_centre_d;
      clock_pass_q   <= clock_pass_d;
      damped_q       <= damped_d;
      odd_late_q     <= odd_late_d;
      odd_half_q     <= odd_half_d;
      clock_trim_q   <= clock_trim_d;
      clock_skew_q   <= clock_skew_d;
      for (int l = 0; l < Lanes; l++) begin
        score_q[l]       <= score_d[l];
        total_q[l]       <= total_d[l];
        best_score_q[l]  <= best_score_d[l];
        best_total_q[l]  <= best_total_d[l];
        best_pre_q[l]    <= best_pre_d[l];
        best_post_q[l]   <= best_post_d[l];
        mapped_post_q[l] <= mapped_post_d[l];
        mask_q[l]        <= mask_d[l];
        mask_odd_q[l]    <= mask_odd_d[l];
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
      unique case (step_q)
        StepSearch: begin
          link_pre[l*2 +: 2]  = pre_q;
          link_post[l*3 +: 3] = post_q;
        end
        StepCompare: begin
          link_pre[l*2 +: 2]  = best_pre_q[l];
          link_post[l*3 +: 3] = candidate_post(mapped_post_q[l], candidate_q);
        end
        default: begin
          link_pre[l*2 +: 2]  = best_pre_q[l];
          link_post[l*3 +: 3] = best_post_q[l];
        end
      endcase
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
  assign check_samplers  = (step_q != StepClock) ? 2'd3 : (odd_half_q ? 2'd2 : 2'd1);
  assign duty_path       = path_q;
  assign clock_trim_on   = (step_q == StepClock);
  assign link_clock_trim = clock_trim_q;
  assign clock_skew      = clock_skew_q;

endmodule
