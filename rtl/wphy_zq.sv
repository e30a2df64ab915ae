// Calibrates the pull-down and then the pull-up trim against the ZQ comparator.
module wphy_zq
  import wphy_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [3:0]  settle,
  input  logic [15:0] timeout,
  input  logic        zq_high,
  output logic        zq_pd_on,
  output logic        zq_pu_on,
  output logic        zq_swap,
  output logic        zq_strobe,
  output logic [5:0]  pu,
  output logic [5:0]  pd,
  output logic        busy,
  output logic        done,
  output logic [2:0]  fail
);

  localparam logic [5:0] MidCode = 6'd32;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Strobe,
    Capture,
    Decide,
    Finish
  } state_e;

  state_e      state_q, state_d;
  logic        pull_up_q, pull_up_d;     // 0 pull-down step, 1 pull-up step
  logic        swap_q, swap_d;
  logic [2:0]  bit_q, bit_d;             // bit under trial
  logic [3:0]  wait_q, wait_d;
  logic [5:0]  pu_q, pu_d;
  logic [5:0]  pd_q, pd_d;
  logic [5:0]  first_q, first_d;         // result of the unswapped run
  logic        strobe_q;
  logic        high_q;                   // comparator decision, registered at its input (L4)
  logic [7:0]  tick_q, tick_d;
  logic [15:0] units_q, units_d;
  logic        done_q, done_d;
  fail_e       fail_q, fail_d;

  logic [3:0]  settle_cycles;
  logic        above;
  logic        keep;
  logic [5:0]  code;
  logic [5:0]  result;
  logic [6:0]  sum;
  logic [5:0]  mean;
  logic        timed_out;
  logic        unused_sum;
  logic        at_end;

  assign settle_cycles = (settle == 4'd0) ? 4'd1 : settle;

  // DECISION
  // Pull-down: above means too weak, so the trial bit stays. Pull-up: above means too strong, so it goes.
  assign above  = high_q ^ swap_q;
  assign keep   = pull_up_q ? ~above : above;
  assign code   = pull_up_q ? pu_q : pd_q;
  assign result = keep ? code : (code & ~(6'd1 << bit_q));
  assign sum    = {1'b0, first_q} + {1'b0, result} + 7'd1;
  assign mean   = sum[6:1];
  assign unused_sum = sum[0];

  // RANGE END
  // Either run at 0 or 63 fails as well as the mean. A comparator stuck at one level sends the two chopped runs
  // to opposite ends, and their mean alone would sit at mid-range and pass.
  assign at_end = (mean == 6'd0) || (mean == 6'd63) || (first_q == 6'd0) || (first_q == 6'd63) ||
                  (result == 6'd0) || (result == 6'd63);

  // TIME-OUT IN UNITS OF 256 CYCLES
  assign timed_out = (timeout != 16'd0) && (units_q >= timeout);

  always_comb begin
    state_d   = state_q;
    pull_up_d = pull_up_q;
    swap_d    = swap_q;
    bit_d     = bit_q;
    wait_d    = wait_q;
    pu_d      = pu_q;
    pd_d      = pd_q;
    first_d   = first_q;
    tick_d    = tick_q;
    units_d   = units_q;
    done_d    = done_q;
    fail_d    = fail_q;

    if (state_q != Idle && state_q != Finish) begin
      tick_d = tick_q + 8'd1;
      if (tick_q == 8'hff) begin
        units_d = units_q + 16'd1;
      end
    end

    unique case (state_q)
      Idle: begin
        if (start) begin
          pull_up_d = 1'b0;
          swap_d    = 1'b0;
          bit_d     = 3'd5;
          wait_d    = settle_cycles - 4'd1;
          pd_d      = MidCode;
          tick_d    = '0;
          units_d   = '0;
          done_d    = 1'b0;
          fail_d    = FailNone;
          state_d   = Settle;
        end
      end

      Settle: begin
        if (wait_q == 4'd0) begin
          state_d = Strobe;
        end else begin
          wait_d = wait_q - 4'd1;
        end
      end

      // The comparator is read into high_q at the end of Capture, a cycle after the strobe as before, and
      // the decision is taken from that register, so the input port reaches one flop and no arithmetic.
      Strobe:  state_d = Capture;
      Capture: state_d = Decide;

      // The next trial code goes out on the edge that takes this decision.
      Decide: begin
        wait_d  = settle_cycles - 4'd1;
        state_d = Settle;
        if (bit_q != 3'd0) begin
          bit_d = bit_q - 3'd1;
          if (pull_up_q) begin
            pu_d = result | (6'd1 << (bit_q - 3'd1));
          end else begin
            pd_d = result | (6'd1 << (bit_q - 3'd1));
          end
        end else if (!swap_q) begin
          first_d = result;
          swap_d  = 1'b1;
          bit_d   = 3'd5;
          if (pull_up_q) begin
            pu_d = MidCode;
          end else begin
            pd_d = MidCode;
          end
        end else if (!pull_up_q) begin
          pd_d = mean;
          if (at_end) begin
            fail_d  = FailPdEnd;
            state_d = Finish;
          end else begin
            pull_up_d = 1'b1;
            swap_d    = 1'b0;
            bit_d     = 3'd5;
            pu_d      = MidCode;
            tick_d    = '0;
            units_d   = '0;
          end
        end else begin
          pu_d    = mean;
          state_d = Finish;
          if (at_end) begin
            fail_d = FailPuEnd;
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
      fail_d  = FailZqTimeout;
      state_d = Finish;
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q   <= Idle;
      pull_up_q <= 1'b0;
      swap_q    <= 1'b0;
      bit_q     <= 3'd5;
      wait_q    <= '0;
      pu_q      <= MidCode;
      pd_q      <= MidCode;
      first_q   <= '0;
      strobe_q  <= 1'b0;
      high_q    <= 1'b0;
      tick_q    <= '0;
      units_q   <= '0;
      done_q    <= 1'b0;
      fail_q    <= FailNone;
    end else begin
      state_q   <= state_d;
      pull_up_q <= pull_up_d;
      swap_q    <= swap_d;
      bit_q     <= bit_d;
      wait_q    <= wait_d;
      pu_q      <= pu_d;
      pd_q      <= pd_d;
      first_q   <= first_d;
      strobe_q  <= (state_d == Strobe);
      high_q    <= zq_high;
      tick_q    <= tick_d;
      units_q   <= units_d;
      done_q    <= done_d;
      fail_q    <= fail_d;
    end
  end

  // OUTPUTS
  assign busy      = (state_q != Idle);
  assign zq_pd_on  = busy && !pull_up_q;
  assign zq_pu_on  = busy && pull_up_q;
  assign zq_swap   = swap_q;
  assign zq_strobe = strobe_q;
  assign pu        = pu_q;
  assign pd        = pd_q;
  assign done      = done_q;
  assign fail      = 3'(fail_q);   // codes 0 to 3 of fail_e

endmodule
