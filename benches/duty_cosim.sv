// Puts wphy_duty behind one input vector and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module duty_cosim #(
  parameter logic [7:0]  SETTLE  = 8'd6,
  parameter logic [15:0] TIMEOUT = 16'd1
) (
  input  logic [3:0]  in,    // clk, rst_n, start, zq_high
  output logic [10:0] out    // zq_swap, zq_strobe, code[4:0], done, fail[2:0]
);

  logic       clk, rst_n, start, zq_high;
  logic       zq_swap, zq_strobe;
  logic [4:0] code;
  logic       done;
  logic [2:0] fail;

  // d_cosim hands the first node of each vector to the most significant bit. The adc_bridge passes
  // an input through x while it crosses between its thresholds, and 0 -> x -> 1 is two rising edges
  // in Verilog, so the FSM counted every clock edge twice and settled half as long. Only a 1 counts.
  assign clk     = (in[3] === 1'b1);
  assign rst_n   = (in[2] === 1'b1);
  assign start   = (in[1] === 1'b1);
  assign zq_high = (in[0] === 1'b1);
  assign out = {zq_swap, zq_strobe, code, done, fail};

  wphy_duty duty (
    .clk, .rst_n, .start,
    .settle  (SETTLE),
    .timeout (TIMEOUT),
    .zq_high,
    .zq_swap, .zq_strobe,
    .code,
    .busy (), .done, .fail
  );

  // DECISION LOG
  // The FSM takes zq_high on the edge one cycle after the strobe ends.
  logic strobe_ended;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_ended <= 1'b0;
    end else begin
      strobe_ended <= zq_strobe;
      if (strobe_ended) begin
        $display("duty_log: %0.3f ns code %0d pair %0d swap %0d high %0d above %0d",
                 $realtime, duty.code_q, duty.pair_q, zq_swap, zq_high, zq_high ^ zq_swap);
      end
    end
  end

  always @(posedge done) begin
    $display("duty_done: %0.3f ns code %0d fail %0d", $realtime, code, fail);
  end

endmodule
