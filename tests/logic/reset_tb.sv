`timescale 1ns/1ps
// Holds reset with every input known, releases it and counts output bits that are X or Z.
module reset_tb;
  localparam int Lanes = 8;

  logic                  clk_word = 1'b0;
  logic                  clk_ser  = 1'b0;
  logic                  rst_n    = 1'b0;
  logic [5:0]            reg_addr = '0;
  logic [15:0]           reg_wdata = '0;
  logic                  reg_we   = 1'b0;
  logic [15:0]           reg_rdata;
  logic [Lanes*16-1:0]   word     = '0;
  logic [Lanes*16-1:0]   rx_word  = '0;
  logic [Lanes*8-1:0]    d;
  logic [Lanes*32*3-1:0] sel;
  logic                  ck250;
  logic [8*3-1:0]        clk_sel;
  logic [5:0]            pun;
  logic [5:0]            pd;
  logic [4:0]            phase;
  logic                  zq_pd_on;
  logic                  zq_pu_on;
  logic                  zq_swap;
  logic                  zq_strobe;
  logic                  zq_high  = 1'b0;
  logic [Lanes*5-1:0]    trim_main;
  logic [4:0]            trim_clock;
  logic [3:0]            duty_sel;
  logic                  duty_on;

  wphy_byte #(.LANES(Lanes)) dut (.*);

  // CLOCKS WITH ALIGNED RISING EDGES
  always #2 clk_ser = ~clk_ser;
  always @(posedge clk_ser) clk_word <= ~clk_word;

  // UNKNOWN OUTPUT BITS
  function automatic int unknown_bits(input logic [Lanes*32*3-1:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++) begin
      if (value[i] === 1'bx || value[i] === 1'bz) count++;
    end
    return count;
  endfunction

  int unknown = 0;
  logic [5:0] forced_addr = '0;
  int worst = 0;

  task automatic count_outputs;
    unknown = 0;
    unknown += unknown_bits(d, $bits(d));
    unknown += unknown_bits(ck250, 1);
    unknown += unknown_bits(sel, $bits(sel));
    unknown += unknown_bits(clk_sel, $bits(clk_sel));
    unknown += unknown_bits(pun, $bits(pun));
    unknown += unknown_bits(pd, $bits(pd));
    unknown += unknown_bits(phase, $bits(phase));
    unknown += unknown_bits({zq_pd_on, zq_pu_on, zq_swap, zq_strobe}, 4);
    unknown += unknown_bits(trim_main, $bits(trim_main));
    unknown += unknown_bits({trim_clock, duty_sel, duty_on}, 10);
    unknown += unknown_bits(reg_rdata, $bits(reg_rdata));
    // The port registers its address and its data, so every address is read at the mux between them, with the
    // address register forced for a moment.
    for (int a = 0; a < 64; a++) begin
      forced_addr = 6'(a);
      force dut.read_addr_q = forced_addr;
      #0.01;
      unknown += unknown_bits(dut.read_data, $bits(dut.read_data));
    end
    release dut.read_addr_q;
    #0.01;
    if (unknown > worst) worst = unknown;
  endtask

  initial begin
    // RESET HELD
    repeat (8) @(posedge clk_word);
    @(negedge clk_word);
    count_outputs();
    $display("unknown_in_reset = %0d", unknown);

    // RELEASED AFTER A CLK_WORD EDGE
    @(posedge clk_word);
    #0.1 rst_n = 1'b1;
    repeat (32) begin
      @(negedge clk_word);
      count_outputs();
    end

    // TRAINING STARTED IN LONG MODE, INTO ZQ AND THE FIRST POINTS
    reg_addr  = 6'h00;
    reg_wdata = 16'h0001;
    reg_we    = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
    repeat (400) begin
      @(negedge clk_word);
      zq_high = ~zq_high;
      count_outputs();
    end
    $display("reset_unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
