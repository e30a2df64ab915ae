// Finds the longest circular run of error-free phase codes and its centre.
module wphy_arc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,      // one-cycle pulse, mask sampled with it
  input  logic [31:0] mask,
  output logic        busy,
  output logic        done,       // one-cycle pulse
  output logic [5:0]  length,     // 0 to 32
  output logic [4:0]  centre,
  output logic [31:0] run         // codes of the run
);

  logic        busy_q;
  logic        lapping_q;
  logic        finish_q;          // the laps are over, the results are registered
  logic        done_q;
  logic [31:0] mask_q;            // rotates, so bit 0 is the code at index_q
  logic [5:0]  index_q;           // two laps, so a run across code 0 is seen whole
  logic [5:0]  count_q;
  logic [5:0]  best_q;
  logic [4:0]  start_q;           // first code of the current run
  logic [4:0]  first_q;           // first code of the longest run
  logic [5:0]  count_next;
  logic        longer;            // the run so far is longer than the best
  logic [31:0] run_q, run_d;
  logic [4:0]  centre_q, centre_d;

  assign count_next = !mask_q[0] ? 6'd0 : (count_q == 6'd32) ? 6'd32 : count_q + 6'd1;
  assign longer     = mask_q[0] && count_q != 6'd32 && count_q >= best_q;

  // TWO LAPS OVER THE MASK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy_q    <= 1'b0;
      lapping_q <= 1'b0;
      finish_q  <= 1'b0;
      done_q    <= 1'b0;
      mask_q    <= '0;
      index_q   <= '0;
      count_q   <= '0;
      best_q    <= '0;
      start_q   <= '0;
      first_q   <= '0;
      run_q     <= '0;
      centre_q  <= '0;
    end else begin
      done_q <= 1'b0;
      if (start && !busy_q) begin
        busy_q    <= 1'b1;
        lapping_q <= 1'b1;
        mask_q    <= mask;
        index_q   <= '0;
        count_q   <= '0;
        best_q    <= '0;
        start_q   <= '0;
        first_q   <= '0;
      end

      if (lapping_q) begin
        mask_q  <= {mask_q[0], mask_q[31:1]};
        count_q <= count_next;
        if (count_q == 6'd0) start_q <= index_q[4:0];
        if (longer) begin
          best_q  <= count_next;
          first_q <= (count_q == 6'd0) ? index_q[4:0] : start_q;
        end
        index_q <= index_q + 6'd1;
        if (index_q == 6'd63) begin
          lapping_q <= 1'b0;
          finish_q  <= 1'b1;
        end
      end

      if (finish_q) begin
        finish_q <= 1'b0;
        busy_q   <= 1'b0;
        done_q   <= 1'b1;
        run_q    <= run_d;
        centre_q <= centre_d;
      end
    end
  end

  // CENTRE AND RUN MASK
  logic [4:0] half;

  assign half = 5'((best_q - 6'd1) >> 1);

  always_comb begin
    for (int b = 0; b < 32; b++) begin
      run_d[b] = (best_q == 6'd32) || ({1'b0, 5'(5'(b) - first_q)} < best_q);
    end
  end

  assign centre_d = (best_q == 6'd32) ? 5'd16 : first_q + half;

  assign busy   = busy_q;
  assign done   = done_q;
  assign length = best_q;
  assign centre = centre_q;
  assign run    = run_q;

endmodule
