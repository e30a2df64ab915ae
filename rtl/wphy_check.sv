// Aligns the returned decisions of one lane to the sent bits and counts errors.
module wphy_check #(
  parameter int unsigned HistoryWords = 10,
  parameter int unsigned Candidates   = 63,   // latencies LatencyBase + 2k bits, k = 0 to Candidates-1
  parameter int unsigned Parallel     = 8     // candidates tried a cycle
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,     // one-cycle pulse; the point's first aligned word is this cycle's
  input  logic [12:0]               words,     // words counted after alignment
  input  logic [HistoryWords*16-1:0] history,  // sent bits, oldest at bit 0, newest word at the top
  input  logic [15:0]               rx,        // registered returned word, bit 0 first
  input  logic [1:0]                samplers,  // bits that align and count: 1 even sampler's, 2 odd's, 3 both
  output logic                      busy,
  output logic                      done,      // one-cycle pulse with errors and latency valid
  output logic [15:0]               errors,
  output logic [5:0]                latency    // k of the chosen candidate
);

  localparam int unsigned Window  = 2 * 16;
  localparam int unsigned Groups  = (Candidates + Parallel - 1) / Parallel;
  localparam int unsigned TopBit  = (HistoryWords - 2) * 16;   // history bit of latency LatencyBase, bit 0
  localparam int unsigned Hist    = HistoryWords * 16;
  localparam int unsigned Step    = 2 * Parallel;               // snapshot shift a group

  typedef enum logic [2:0] {
    Idle,
    Capture,
    Search,
    Count,
    Report
  } state_e;

  state_e           state_q, state_d;
  logic [Hist-1:0]  snap_q, snap_d;
  logic [Window-1:0] window_q, window_d;
  logic [3:0]       group_q, group_d;
  logic [5:0]       best_q, best_d;
  logic [5:0]       best_count_q, best_count_d;
  logic [12:0]      left_q, left_d;
  logic [15:0]      total_q, total_d;
  logic [15:0]      errors_q, errors_d;
  logic [5:0]       latency_q, latency_d;

  // SEARCH OVER ONE GROUP OF CANDIDATES
  // The snapshot moves up one word a group, so candidate p of every group reads the same bits.
  logic [5:0] group_best;
  logic [5:0] group_count;
  logic       group_valid;

  always_comb begin
    logic [Window-1:0] expected;
    logic [5:0]        count;
    logic [5:0]        odd;
    logic [5:0]        score;
    logic [5:0]        index;

    group_best  = '0;
    group_count = '0;
    group_valid = 1'b0;
    for (int unsigned p = 0; p < Parallel; p++) begin
      expected = snap_q[TopBit - 2 * p +: Window];
      count    = '0;
      for (int unsigned j = 0; j < Window; j++) begin
        count = count + {5'd0, expected[j] ^ window_q[j]};
      end
      odd = '0;
      for (int unsigned j = 1; j < Window; j += 2) begin
        odd = odd + {5'd0, expected[j] ^ window_q[j]};
      end
      unique case (samplers)
        2'd1:    score = count - odd;
        2'd2:    score = odd;
        default: score = count;
      endcase
      index = 6'(group_q) * 6'(Parallel) + 6'(p);
      if (index < 6'(Candidates) && (!group_valid || score < group_count)) begin
        group_best  = index;
        group_count = score;
        group_valid = 1'b1;
      end
    end
  end

  // ERRORS OF ONE COUNTED WORD
  logic [15:0] expected_word;
  logic [4:0]  word_errors;

  always_comb begin
    expected_word = history[TopBit - 2 * int'(best_q) +: 16];
    word_errors   = '0;
    for (int j = 0; j < 16; j++) begin
      word_errors = word_errors + {4'd0, expected_word[j] ^ rx[j]};
    end
  end

  // A point of one sampler aligns and counts on its bits alone, so the other sampler slipping by a bit near
  // the edge of its own range cannot take the alignment with it.
  logic [3:0] odd_errors;
  logic [4:0] counted_errors;

  always_comb begin
    odd_errors = '0;
    for (int j = 1; j < 16; j += 2) begin
      odd_errors = odd_errors + {3'd0, expected_word[j] ^ rx[j]};
    end
    unique case (samplers)
      2'd1:    counted_errors = word_errors - {1'b0, odd_errors};
      2'd2:    counted_errors = {1'b0, odd_errors};
      default: counted_errors = word_errors;
    endcase
  end

  always_comb begin
    state_d      = state_q;
    snap_d       = snap_q;
    window_d     = window_q;
    group_d      = group_q;
    best_d       = best_q;
    best_count_d = best_count_q;
    left_d       = left_q;
    total_d      = total_q;
    errors_d     = errors_q;
    latency_d    = latency_q;

    unique case (state_q)
      Idle: begin
        if (start) begin
          snap_d   = history;
          window_d = {16'd0, rx};
          state_d  = Capture;
        end
      end

      Capture: begin
        window_d     = {rx, window_q[15:0]};
        group_d      = '0;
        best_count_d = 6'd63;
        state_d      = Search;
      end

      Search: begin
        if (group_valid && (group_count < best_count_q)) begin
          best_d       = group_best;
          best_count_d = group_count;
        end
        snap_d  = {snap_q[Hist-Step-1:0], Step'(0)};
        group_d = group_q + 4'd1;
        if (group_q == 4'(Groups - 1)) begin
          left_d  = words;
          total_d = '0;
          state_d = Count;
        end
      end

      Count: begin
        if (total_q > 16'hffff - 16'd16) begin
          total_d = 16'hffff;
        end else begin
          total_d = total_q + {11'd0, counted_errors};
        end
        left_d = left_q - 13'd1;
        if (left_q <= 13'd1) begin
          errors_d  = total_d;
          latency_d = best_q;
          state_d   = Report;
        end
      end

      Report: state_d = Idle;

      default: state_d = Idle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= Idle;
      snap_q       <= '0;
      window_q     <= '0;
      group_q      <= '0;
      best_q       <= '0;
      best_count_q <= '0;
      left_q       <= '0;
      total_q      <= '0;
      errors_q     <= '0;
      latency_q    <= '0;
    end else begin
      state_q      <= state_d;
      snap_q       <= snap_d;
      window_q     <= window_d;
      group_q      <= group_d;
      best_q       <= best_d;
      best_count_q <= best_count_d;
      left_q       <= left_d;
      total_q      <= total_d;
      errors_q     <= errors_d;
      latency_q    <= latency_d;
    end
  end

  assign busy    = (state_q != Idle);
  assign done    = (state_q == Report);
  assign errors  = errors_q;
  assign latency = latency_q;

endmodule
