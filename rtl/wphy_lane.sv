// One DQ lane: word register, PRBS7 source, 16:8 gearbox and segment map.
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
  output logic [6:0]        prbs,          // PRBS7 state before the next word, for the checker
  output logic [15:0]       rx,            // registered returned word
  input  mode_e             mode,
  input  logic              park,
  input  logic [1:0]        pre,
  input  logic [2:0]        post,
  input  logic signed [3:0] offset,
  output logic [7:0]        d,
  output logic [32*3-1:0]   sel
);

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

  // WORD REGISTER
  logic [15:0] word_q;
  logic [15:0] rx_q;
  logic        toggle_q;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      prbs_q   <= 7'h01;
      word_q   <= '0;
      rx_q     <= '0;
      toggle_q <= 1'b0;
    end else begin
      prbs_q   <= send_prbs ? prbs_d : seed;
      word_q   <= send_clock ? 16'h5555 : (send_prbs ? prbs_word : word);
      rx_q     <= rx_word;
      toggle_q <= ~toggle_q;
    end
  end

  // GEARBOX
  // The word is taken on the clk_ser edge in the middle of the clk_word cycle, never on a shared edge. That
  // edge is found from toggle_q, which seen_q samples on every rising clk_ser edge. At a shared edge seen_q
  // must take the value from before the clk_word edge. The flow's hold check from clk_word to clk_ser holds
  // that in silicon, and a simulator that raises both clocks in one time step gives the same result.
  logic        seen_q;
  logic        seen_last_q;
  logic        load_q;
  logic [7:0]  high_q;
  logic [7:0]  next_q;
  logic [7:0]  d_q;

  // A toggle shows in seen_q from a middle edge on and in seen_last_q one clk_ser cycle later, so load_q is
  // high for the whole cycle before the next middle edge. load_q stays low until a toggle has been seen.
  // The byte for d is chosen one cycle ahead into next_q, so d_q takes a flop's output with no logic between:
  // the gearbox flops sit by the d ports, far from the lane's other logic, and only a wire reaches them.
  // At the middle edge next_q takes the new word's low byte and high_q keeps its high byte for the cycle
  // after, so d still carries the high byte of the word before, then the low and high bytes of the new one.
  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
      seen_q      <= 1'b0;
      seen_last_q <= 1'b0;
      load_q      <= 1'b0;
      high_q      <= '0;
      next_q      <= '0;
      d_q         <= '0;
    end else begin
      seen_q      <= toggle_q;
      seen_last_q <= seen_q;
      load_q      <= seen_q ^ seen_last_q;
      if (load_q) begin
        high_q <= word_q[15:8];
        next_q <= word_q[7:0];
      end else begin
        next_q <= high_q;
      end
      d_q <= next_q;
    end
  end

  assign d = d_q;

  assign prbs = prbs_q;
  assign rx   = rx_q;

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
