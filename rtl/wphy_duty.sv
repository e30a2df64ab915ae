// Walks the duty trim of one cursor path to the point where the chopped detector comparison changes sign.
module wphy_duty
  import wphy_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  settle,
  input  logic [15:0] timeout,
  input  logic        zq_high,
  output logic        zq_swap,
  output logic        zq_strobe,
  output logic [4:0]  code,
  output logic        busy,
  output logic        done,
  output logic [2:0]  fail
);

  localparam logic [4:0] MidCode = 5'd16;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Strobe,
    Capture,
    Decide,
    Finish
  } state_e;

  state_e      state_q, state_d;
  logic        swap_q, swap_d;
  logic        first_q, first_d;         // above with zq_swap 0
  logic [7:0]  wait_q, wait_d;
  logic [4:0]  code_q, code_d;
  logic        have_below_q, have_below_d;
  logic        have_above_q, have_above_d;
  logic [4:0]  below_q, below_d;         // highest code found below half
  logic [4:0]  above_q, above_d;         // lowest code found above half
  logic        pair_q, pair_d;           // code_q and above_q alternate
  logic        odd_n;                    // above_q on the trim this cycle
  logic        strobe_q;
  logic        high_q;                   // comparator decision, registered at its input (L4)
  logic [7:0]  tick_q, tick_d;
  logic [15:0] units_q, units_d;
  logic        done_q, done_d;
  duty_fail_e  fail_q, fail_d;

  logic [7:0]  settle_cycles;
  logic        above;
  logic        both_above;
  logic        both_below;
  logic [4:0]  upper;                    // highest code tried so far, at least the start
  logic [4:0]  lower;
  logic        timed_out;

  assign settle_cycles = (settle == 8'd0) ? 8'd1 : settle;

  // CHOPPED DECISION
  // Above means out is high for more than half the period, so the code must go down. A code whose two
  // decisions disagree is a tie, because the comparator's offset then exceeds the detector's signal.
  assign above      = high_q ^ swap_q;
  assign both_above = first_q && above;
  assign both_below = !first_q && !above;

  assign upper = (code_q > MidCode) ? code_q : MidCode;
  assign lower = (code_q < MidCode) ? code_q : MidCode;

  // TIME-OUT IN UNITS OF 256 CYCLES
  assign timed_out = (timeout != 16'd0) && (units_q >= timeout);

  always_comb begin
    logic [4:0] middle;
    logic [4:0] result;
    logic       finish;

    middle       = '0;
    result       = '0;
    finish       = 1'b0;
    state_d      = state_q;
    swap_d       = swap_q;
    first_d      = first_q;
    wait_d       = wait_q;
    code_d       = code_q;
    have_below_d = have_below_q;
    have_above_d = have_above_q;
    below_d      = below_q;
    above_d      = above_q;
    pair_d       = pair_q;
    tick_d       = tick_q;
    units_d      = units_q;
    done_d       = done_q;
    fail_d       = fail_q;

    if (state_q != Idle && state_q != Finish) begin
      tick_d = tick_q + 8'd1;
      if (tick_q == 8'hff) begin
        units_d = units_q + 16'd1;
      end
    end

    unique case (state_q)
      Idle: begin
        if (start) begin
          swap_d       = 1'b0;
          wait_d       = settle_cycles - 8'd1;
          code_d       = MidCode;
          have_below_d = 1'b0;
          have_above_d = 1'b0;
          pair_d       = 1'b0;
          tick_d       = '0;
          units_d      = '0;
          done_d       = 1'b0;
          fail_d       = DutyNone;
          state_d      = Settle;
        end
      end

      Settle: begin
        if (wait_q == 8'd0) begin
          state_d = Strobe;
        end else begin
          wait_d = wait_q - 8'd1;
        end
      end

      // The comparator is read into high_q at the end of Capture, a cycle after the strobe as before, and
      // the decision is taken from that register, so the input port reaches one flop and no arithmetic.
      Strobe:  state_d = Capture;
      Capture: state_d = Decide;

      // A swap or a new code goes out on the edge that takes this decision, and both wait the settle time.
      Decide: begin
        wait_d  = settle_cycles - 8'd1;
        state_d = Settle;
        if (!swap_q) begin
          first_d = above;
          swap_d  = 1'b1;
        end else begin
          swap_d = 1'b0;

          // The pair's detector reads the mean of both duties. Above half, the upper code lies farther
          // from half, so the lower is kept, and a tie keeps the lower as well.
          if (pair_q) begin
            pair_d = 1'b0;
            finish = 1'b1;
            result = both_below ? above_q : code_q;
          end else begin
            if (both_below) begin
              have_below_d = 1'b1;
              below_d      = code_q;
            end
            if (both_above) begin
              have_above_d = 1'b1;
              above_d      = code_q;
            end

            // A walk goes down until it has found a code below, then up from the start until it finds one
            // above. The tie band lies between the two. Neighbouring bounds are compared once more,
            // alternated, and a wider band ends on its centre, rounded down.
            middle = 5'(({1'b0, below_d} + {1'b0, above_d}) >> 1);
            result = middle;
            if (have_below_d && have_above_d) begin
              if (middle == below_d) begin
                pair_d = 1'b1;
                code_d = below_d;
              end else begin
                finish = 1'b1;
              end
            end else if (have_below_d) begin
              if (upper == 5'd31) begin
                fail_d  = DutyEnd;
                state_d = Finish;
              end else begin
                code_d = upper + 5'd1;
              end
            end else begin
              if (lower == 5'd0) begin
                fail_d  = DutyEnd;
                state_d = Finish;
              end else begin
                code_d = lower - 5'd1;
              end
            end
          end

          if (finish) begin
            code_d  = result;
            state_d = Finish;
            if (result == 5'd0 || result == 5'd31) begin
              fail_d = DutyEnd;
            end
          end
        end
      end

      Finish: begin
        done_d  = 1'b1;
        swap_d  = 1'b0;
        state_d = Idle;
      end

      default: state_d = Idle;
    endcase

    if (timed_out && state_q != Idle && state_q != Finish) begin
      fail_d  = DutyTimeout;
      pair_d  = 1'b0;
      state_d = Finish;
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= Idle;
      swap_q       <= 1'b0;
      first_q      <= 1'b0;
      wait_q       <= '0;
      code_q       <= MidCode;
      have_below_q <= 1'b0;
      have_above_q <= 1'b0;
      below_q      <= '0;
      above_q      <= '0;
      pair_q       <= 1'b0;
      strobe_q     <= 1'b0;
      high_q       <= 1'b0;
      tick_q       <= '0;
      units_q      <= '0;
      done_q       <= 1'b0;
      fail_q       <= DutyNone;
    end else begin
      state_q      <= state_d;
      swap_q       <= swap_d;
      first_q      <= first_d;
      wait_q       <= wait_d;
      code_q       <= code_d;
      have_below_q <= have_below_d;
      have_above_q <= have_above_d;
      below_q      <= below_d;
      above_q      <= above_d;
      pair_q       <= pair_d;
      strobe_q     <= (state_d == Strobe);
      high_q       <= zq_high;
      tick_q       <= tick_d;
      units_q      <= units_d;
      done_q       <= done_d;
      fail_q       <= fail_d;
    end
  end

  // PAIR ALTERNATION
  // The trim changes on the falling edge, so the strobe on the rising edge comes half a cycle after each
  // change, where the detector's ripple about the pair's mean crosses zero (under 0.02 of the step's
  // detector swing for a 15 ns pole). The code is not gated by pair_q: after the pair it may show above_q
  // until the next falling edge, which no rising edge sees.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      odd_n <= 1'b0;
    end else begin
      odd_n <= pair_q && !odd_n;
    end
  end

  // OUTPUTS
  assign busy      = (state_q != Idle);
  assign zq_swap   = swap_q;
  assign zq_strobe = strobe_q;
  assign code      = odd_n ? above_q : code_q;
  assign done      = done_q;
  assign fail      = fail_q;

endmodule
