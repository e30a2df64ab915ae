// Finds the longest circular run of error-free phase codes and its centre.
module wphy_arc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,      // one-cycle pulse, mask held until done
  input  logic [31:0] mask,
  output logic        busy,
  output logic        done,       // one-cycle pulse
  output logic [5:0]  length,     // 0 to 32
  output logic [4:0]  centre,
  output logic [31:0] run         // codes of the run
);

  logic       busy_q;
  logic       done_q;
  logic [5:0] index_q;            // two laps, so a run across code 0 is seen whole
  logic [5:0] count_q;
  logic [5:0] best_q;
  logic [4:0] end_q;
  logic       bit_now;
  logic [5:0] count_next;

  assign bit_now    = mask[index_q[4:0]];
  assign count_next = !bit_now ? 6'd0 : (count_q == 6'd32) ? 6'd32 : count_q + 6'd1;

  // TWO LAPS OVER THE MASK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy_q  <= 1'b0;
      done_q  <= 1'b0;
      index_q <= '0;
      count_q <= '0;
      best_q  <= '0;
      end_q   <= '0;
    end else begin
      done_q <= 1'b0;
      if (start && !busy_q) begin
        busy_q  <= 1'b1;
        index_q <= '0;
        count_q <= '0;
        best_q  <= '0;
        end_q   <= '0;
      end else if (busy_q) begin
        count_q <= count_next;
        if (count_next > best_q) begin
          best_q <= count_next;
          end_q  <= index_q[4:0];
        end
        index_q <= index_q + 6'd1;
        if (index_q == 6'd63) begin
          busy_q <= 1'b0;
          done_q <= 1'b1;
        end
      end
    end
  end

  // CENTRE AND RUN MASK
  logic [4:0] first;
  logic [4:0] half;

  assign first = end_q - best_q[4:0] + 5'd1;
  assign half  = 5'((best_q - 6'd1) >> 1);

  always_comb begin
    for (int b = 0; b < 32; b++) begin
      run[b] = (best_q == 6'd32) || ({1'b0, 5'(5'(b) - first)} < best_q);
    end
  end

  assign busy   = busy_q;
  assign done   = done_q;
  assign length = best_q;
  assign centre = (best_q == 6'd32) ? 5'd16 : first + half;

endmodule
