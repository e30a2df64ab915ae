// Aligns the returned decisions of every lane to its PRBS7 stream and counts errors, under one sequencer.
module wphy_check
  import wphy_pkg::*;
#(
  parameter int unsigned Lanes      = 8,
  parameter int unsigned Lag        = 48,   // line bits from the prbs state back to rx bit 0 at k = 0
  parameter int unsigned Candidates = 63    // latencies Lag + 2k bits, k = 0 to Candidates-1
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,     // one-cycle pulse; the point's first aligned word is the next cycle's
  input  logic [12:0]         words,     // words counted after alignment
  input  logic [Lanes*7-1:0]  prbs,      // each lane's PRBS7 state before the next word it registers
  input  logic [Lanes*16-1:0] rx,        // each lane's registered returned word, bit 0 first
  input  logic [1:0]          samplers,  // bits that align and count: 1 even sampler's, 2 odd's, 3 both
  output logic                busy,
  output logic                done,      // one-cycle pulse with every lane's errors and latency valid
  output logic [Lanes*16-1:0] errors,
  output logic [Lanes*6-1:0]  latency    // k of each lane's chosen candidate
);

  localparam int unsigned Period = 127;
  localparam int unsigned Stride = 2;          // line bits between candidates
  localparam int unsigned Span   = 16 + Stride;

  // PRBS7 state a fixed number of bits later, which synthesis reduces to a 7 x 7 XOR matrix
  function automatic logic [6:0] advance(input logic [6:0] state, input int unsigned bits);
    logic [6:0] next;
    next = state;
    for (int unsigned i = 0; i < bits; i++) begin
      next = prbs7_step(next);
    end
    return next;
  endfunction

  typedef enum logic [2:0] {
    Idle,
    Search,
    Count,
    Tail,
    Report
  } state_e;

  // SEQUENCER, SHARED BY THE LANES
  state_e      state_q, state_d;
  logic [12:0] left_q, left_d;                 // cycles of the search, then words to try
  logic [1:0]  counted_q, counted_d;           // the newer counts, score_q hold a counted word
  logic        ranking_q, ranking_d;           // score_q holds a candidate
  logic        final_q, final_d;               // best candidate known
  logic        last_q, last_d;                 // score_q holds the last counted word
  logic        even_on, odd_on;

  assign even_on = (samplers != 2'd2);
  assign odd_on  = (samplers != 2'd1);

  always_comb begin
    state_d   = state_q;
    left_d    = left_q;
    counted_d = {counted_q[0], 1'b0};
    ranking_d = 1'b0;
    final_d   = 1'b0;
    last_d    = counted_q[0] && (state_q != Count);

    unique case (state_q)
      Idle: begin
        if (start) begin
          left_d  = 13'(Candidates + 3);
          state_d = Search;
        end
      end

      Search: begin
        left_d    = left_q - 13'd1;
        ranking_d = (13'(left_q - 13'd2) < 13'(Candidates));
        final_d   = (left_q == 13'd1);
        if (final_q) begin
          left_d  = words;
          state_d = Count;
        end
      end

      Count: begin
        counted_d[0] = 1'b1;
        left_d       = left_q - 13'd1;
        if (left_q <= 13'd1) begin
          state_d = Tail;
        end
      end

      Tail: begin
        if (last_q) state_d = Report;
      end

      Report: state_d = Idle;

      default: state_d = Idle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q   <= Idle;
      left_q    <= '0;
      counted_q <= '0;
      ranking_q <= 1'b0;
      final_q   <= 1'b0;
      last_q    <= 1'b0;
    end else begin
      state_q   <= state_d;
      left_q    <= left_d;
      counted_q <= counted_d;
      ranking_q <= ranking_d;
      final_q   <= final_d;
      last_q    <= last_d;
    end
  end

  assign busy = (state_q != Idle);
  assign done = (state_q == Report);

  // ONE LANE
  for (genvar l = 0; l < Lanes; l++) begin : g_lane
    logic [6:0]      probe_q, probe_d;          // state after the first seven bits of the next window
    logic [1:0][3:0]      older_q, older_d;     // mismatches of the next window's older word, even and odd bits
    // The newer word's mismatches are counted in halves of four bits each, added in the next stage, so its
    // longer XOR tree and one four-bit count fit a clk_word cycle at the slow corner.
    logic [1:0][2:0]      newer_lo_q, newer_lo_d;  // mismatches of this window's newer word, bits 0 to 7
    logic [1:0][2:0]      newer_hi_q, newer_hi_d;  // and bits 8 to 15, even and odd bits
    logic [4:0]      older_sum_q, older_sum_d;
    logic [5:0]      score_q, score_d;
    logic            better_q, better_d;        // the candidate ranked last cycle is the best so far
    logic [6:0]      best_q, best_d;            // probe of the best candidate, kept live
    logic [5:0]      best_count_q, best_count_d;
    logic [5:0]      best_index_q, best_index_d;
    logic [15:0]     total_q, total_d;
    logic [15:0]     errors_q, errors_d;
    logic [5:0]      latency_q, latency_d;
    logic [15:0]     rx_word;

    assign rx_word = rx[l*16 +: 16];

    // EXPECTED STREAM
    // Candidate k's window is {rx now, rx a cycle ago}. Each cycle rx is compared as the newer word of the
    // candidate under test and as the older word of the next one, which expects its window 16 - Stride bits
    // later, so no returned word is stored. While counting, the probe follows the chosen candidate and only
    // the newer word is scored.
    logic [Span-1:0] stream;

    always_comb begin
      logic [6:0] state;
      for (int i = 0; i < 7; i++) begin
        stream[i] = probe_q[6 - i];
      end
      state = probe_q;
      for (int i = 7; i < Span; i++) begin
        stream[i] = state[6] ^ state[5];
        state     = prbs7_step(state);
      end
    end

    always_comb begin
      for (int p = 0; p < 2; p++) begin
        older_d[p] = '0;
        for (int j = 0; j < 8; j++) begin
          older_d[p] = older_d[p] + {3'd0, stream[2 * j + p] ^ rx_word[2 * j + p]};
        end
        newer_lo_d[p] = '0;
        newer_hi_d[p] = '0;
        for (int j = 0; j < 4; j++) begin
          newer_lo_d[p] = newer_lo_d[p] + {2'd0, stream[Stride + 2 * j + p] ^ rx_word[2 * j + p]};
          newer_hi_d[p] = newer_hi_d[p] + {2'd0, stream[Stride + 8 + 2 * j + p] ^ rx_word[8 + 2 * j + p]};
        end
      end
    end

    // SCORE OF THE SELECTED SAMPLERS
    always_comb begin
      older_sum_d = (even_on ? 5'(older_q[0]) : 5'd0) + (odd_on ? 5'(older_q[1]) : 5'd0);
      score_d     = (counted_q[0] ? 6'd0 : 6'(older_sum_q)) +
                    (even_on ? 6'(newer_lo_q[0]) + 6'(newer_hi_q[0]) : 6'd0) +
                    (odd_on ? 6'(newer_lo_q[1]) + 6'(newer_hi_q[1]) : 6'd0);
    end

    // BEST CANDIDATE
    // A candidate's score is ranked first, and its probe and index are recorded a cycle later. By then its
    // newer word was compared three cycles ago, with the probe 3 x (16 - Stride) bits behind, so its own probe
    // at the next cycle is this one moved on by 16 + 3 x Stride bits.
    assign better_d = ranking_q && (score_q < best_count_q);

    always_comb begin
      probe_d      = advance(probe_q, 16 - Stride);
      best_d       = advance(best_q, 16);
      best_count_d = best_count_q;
      best_index_d = best_index_q;
      errors_d     = errors_q;
      latency_d    = latency_q;

      if (better_d) begin
        best_count_d = score_q;
      end

      if (better_q) begin
        best_d       = advance(probe_q, 16 + 3 * Stride);
        best_index_d = 6'(Candidates - 1) - left_q[5:0];
      end

      // The total is cleared whenever score_q holds no counted word, which is true before the first.
      if (!counted_q[1]) begin
        total_d = '0;
      end else if (total_q > 16'hffff - 16'd16) begin
        total_d = 16'hffff;
      end else begin
        total_d = total_q + 16'(score_q);
      end

      unique case (state_q)
        // The first window's older word is the next cycle's rx, 16 bits on, and the probe sits seven bits
        // into it.
        Idle: begin
          if (start) begin
            probe_d      = advance(prbs[l*7 +: 7], Period + 16 + 7 - Lag);
            best_count_d = '1;
          end
        end

        Search: begin
          if (final_q) probe_d = best_d;
        end

        Count: probe_d = advance(probe_q, 16);

        Tail: begin
          if (last_q) begin
            errors_d  = total_d;
            latency_d = best_index_q;
          end
        end

        default: ;
      endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        probe_q      <= '0;
        older_q      <= '0;
        newer_lo_q   <= '0;
        newer_hi_q   <= '0;
        older_sum_q  <= '0;
        score_q      <= '0;
        better_q     <= 1'b0;
        best_q       <= '0;
        best_count_q <= '0;
        best_index_q <= '0;
        total_q      <= '0;
        errors_q     <= '0;
        latency_q    <= '0;
      end else begin
        probe_q      <= probe_d;
        older_q      <= older_d;
        newer_lo_q   <= newer_lo_d;
        newer_hi_q   <= newer_hi_d;
        older_sum_q  <= older_sum_d;
        score_q      <= score_d;
        better_q     <= better_d;
        best_q       <= best_d;
        best_count_q <= best_count_d;
        best_index_q <= best_index_d;
        total_q      <= total_d;
        errors_q     <= errors_d;
        latency_q    <= latency_d;
      end
    end

    assign errors[l*16 +: 16] = errors_q;
    assign latency[l*6 +: 6]  = latency_q;
  end

endmodule
