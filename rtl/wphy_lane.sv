// One DQ lane: word register, PRBS7 source, 16:8 gearbox, checker and segment map.
module wphy_lane
  import wphy_pkg::*;
(
  input  logic              clk_word,
  input  logic              clk_ser,
  input  logic              rst_n,
  input  logic [15:0]       word,
  input  logic [15:0]       rx_word,
  input  logic              send_prbs,
  input  logic              send_clock,    // 1010 on the line for the duty detector, even bits 1
  input  logic [6:0]        seed,
  input  logic              check_start,
  input  logic [12:0]       check_words,
  input  logic [1:0]        check_samplers,
  output logic              check_busy,
  output logic              check_done,
  output logic [15:0]       errors,
  output logic [5:0]        latency,
  input  mode_e             mode,
  input  logic              park,
  input  logic [1:0]        pre,
  input  logic [2:0]        post,
  input  logic signed [3:0] offset,
  output logic [7:0]        d,
  output logic [32*3-1:0]   sel
);

  localparam int unsigned HistoryWords = 10;

  // PRBS7 SOURCE
  // Held at the seed while the lane sends user words, so every PRBS run starts from SEED.
  logic [6:0]  prbs_q, prbs_d;
  logic [15:0] prbs_word;

  always_comb begin
    logic [6:0] state;
    state = prbs_q;
    for (int j = 0; j < 16; j++) begin
      prbs_word[j] = state[6] ^ state[5];
      state        = prbs7_step(state);
    end
    prbs_d = state;
  end

  // WORD AND HISTORY
  logic [15:0]                 word_q;
  logic [HistoryWords*16-1:0]  history_q;
  logic [15:0]                 rx_q;
  logic                        toggle_q;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      prbs_q    <= 7'h01;
      word_q    <= '0;
      history_q <= '0;
      rx_q      <= '0;
      toggle_q  <= 1'b0;
    end else begin
      prbs_q    <= send_prbs ? prbs_d : seed;
      word_q    <= send_clock ? 16'h5555 : (send_prbs ? prbs_word : word);
      history_q <= {word_q, history_q[HistoryWords*16-1:16]};
      rx_q      <= rx_word;
      toggle_q  <= ~toggle_q;
    end
  end

  // GEARBOX
  // The word is taken on the clk_ser edge in the middle of the clk_word cycle, never on a shared edge, and
  // that edge is found from toggle_q sampled on falling clk_ser edges. No flop samples a signal on the edge
  // that changes it, so the result does not hang on which clock a simulator evaluates first.
  logic       seen_q, previous_q;
  logic [15:0] buffer_q;
  logic [7:0]  d_q;
  logic        middle;

  always_ff @(negedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
      seen_q     <= 1'b0;
      previous_q <= 1'b0;
    end else begin
      seen_q     <= toggle_q;
      previous_q <= seen_q;
    end
  end

  assign middle = seen_q ^ previous_q;

  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
      buffer_q <= '0;
      d_q      <= '0;
    end else if (middle) begin
      buffer_q <= word_q;
      d_q      <= buffer_q[15:8];
    end else begin
      d_q      <= buffer_q[7:0];
    end
  end

  assign d = d_q;

  // CHECKER
  wphy_check #(
    .HistoryWords(HistoryWords)
  ) u_check (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .start      (check_start),
    .words      (check_words),
    .history    (history_q),
    .rx         (rx_q),
    .samplers   (check_samplers),
    .busy       (check_busy),
    .done       (check_done),
    .errors     (errors),
    .latency    (latency)
  );

  // SEGMENT MAP
  wphy_segments u_segments (
    .mode   (mode),
    .park   (park),
    .pre    (pre),
    .post   (post),
    .offset (offset),
    .sel    (sel)
  );

endmodule
