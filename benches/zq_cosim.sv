// Puts wphy_zq behind one input vector and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module zq_cosim #(
  parameter logic [3:0]  SETTLE  = 4'd1,
  parameter logic [15:0] TIMEOUT = 16'd1
) (
  input  logic [3:0]  in,    // clk, rst_n, start, zq_high
  output logic [19:0] out    // zq_pd_on, zq_pu_on, zq_swap, zq_strobe, pun[5:0], pd[5:0], done, fail[2:0]
);

  logic       clk, rst_n, start, zq_high;
  logic       zq_pd_on, zq_pu_on, zq_swap, zq_strobe;
  logic [5:0] pu, pd;
  logic       done;
  logic [2:0] fail;

  // d_cosim hands the first node of each vector to the most significant bit. The adc_bridge passes
  // an input through x while it crosses between its thresholds, and 0 -> x -> 1 is two rising edges
  // in Verilog, so only a 1 counts.
  assign clk     = (in[3] === 1'b1);
  assign rst_n   = (in[2] === 1'b1);
  assign start   = (in[1] === 1'b1);
  assign zq_high = (in[0] === 1'b1);
  assign out = {zq_pd_on, zq_pu_on, zq_swap, zq_strobe, ~pu, pd, done, fail};

  wphy_zq zq (
    .clk, .rst_n, .start,
    .settle  (SETTLE),
    .timeout (TIMEOUT),
    .zq_high,
    .zq_pd_on, .zq_pu_on, .zq_swap, .zq_strobe,
    .pu, .pd,
    .busy (), .done, .fail
  );

  // DECISION LOG
  // The FSM takes zq_high on the edge one cycle after the strobe ends. The trial bit of a successive
  // approximation is the lowest set bit of the code, so each run's result follows from its last decision.
  logic       strobe_ended;
  logic [5:0] code, trial, result;
  logic       above, keep;

  assign code   = zq_pu_on ? pu : pd;
  assign trial  = code & (~code + 6'd1);
  assign above  = zq_high ^ zq_swap;
  assign keep   = zq_pu_on ? ~above : above;
  assign result = keep ? code : code & ~trial;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_ended <= 1'b0;
    end else begin
      strobe_ended <= zq_strobe;
      if (strobe_ended) begin
        $display("zq_log: %0.3f ns %s swap %0d code %0d high %0d above %0d",
                 $realtime, zq_pu_on ? "pull-up" : "pull-down", zq_swap, code, zq_high, above);
        if (trial == 6'd1) begin
          $display("zq_run: %s swap %0d result %0d", zq_pu_on ? "pull-up" : "pull-down", zq_swap, result);
        end
      end
    end
  end

  always @(posedge done) begin
    $display("zq_done: %0.3f ns pu %0d pd %0d fail %0d", $realtime, pu, pd, fail);
  end

endmodule
