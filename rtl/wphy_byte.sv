// Logic of one byte: registers, duty trims, ZQ calibration, training and eight lanes.
module wphy_byte
  import wphy_pkg::*;
#(
  parameter int LANES = 8
) (
  input  logic                  clk_word,
  input  logic                  clk_ser,
  input  logic                  rst_n,
  input  logic [5:0]            reg_addr,
  input  logic [15:0]           reg_wdata,
  input  logic                  reg_we,
  output logic [15:0]           reg_rdata,
  input  logic [LANES*16-1:0]   word,
  input  logic [LANES*16-1:0]   rx_word,
  output logic [LANES*8-1:0]    d,
  output logic                  ck250,
  output logic [LANES*32*3-1:0] sel,
  output logic [8*3-1:0]        clk_sel,
  output logic [5:0]            pun,
  output logic [5:0]            pd,
  output logic [4:0]            phase,
  output logic                  zq_pd_on,
  output logic                  zq_pu_on,
  output logic                  zq_swap,
  output logic                  zq_strobe,
  input  logic                  zq_high,
  output logic [LANES*5-1:0]    trim_main,
  output logic [4:0]            trim_clock,
  output logic [3:0]            duty_sel,
  output logic                  duty_on
);

  // ADDRESSES
  localparam logic [5:0] AddrCtrl         = 6'h00;
  localparam logic [5:0] AddrStatus       = 6'h01;
  localparam logic [5:0] AddrTrim         = 6'h02;
  localparam logic [5:0] AddrPhase        = 6'h03;
  localparam logic [5:0] AddrOffset       = 6'h04;
  localparam logic [5:0] AddrLanes        = 6'h05;
  localparam logic [5:0] AddrSettle       = 6'h06;
  localparam logic [5:0] AddrDuty         = 6'h07;
  localparam logic [5:0] AddrTaps         = 6'h08;
  localparam logic [5:0] AddrErrors       = 6'h10;
  localparam logic [5:0] AddrSeed         = 6'h18;
  localparam logic [5:0] AddrTimeoutZq    = 6'h20;
  localparam logic [5:0] AddrTimeoutFfe   = 6'h21;
  localparam logic [5:0] AddrTimeoutPhase = 6'h22;
  localparam logic [5:0] AddrBits         = 6'h23;
  localparam logic [5:0] AddrTimeoutDuty  = 6'h24;
  localparam logic [5:0] AddrTimeoutClock = 6'h25;
  localparam logic [5:0] AddrClockSkew    = 6'h26;
  localparam logic [5:0] AddrDutyPath     = 6'h27;
  localparam logic [5:0] AddrLatency      = 6'h28;
  localparam logic [5:0] AddrTrimMain     = 6'h30;
  localparam logic [5:0] AddrTrimClock    = 6'h38;

  localparam logic [15:0] BitsLeast = 16'd254;
  localparam logic [4:0]  TrimMid   = 5'd16;
  localparam logic [3:0]  PathClock = 4'd8;
  localparam logic [3:0]  PathNone  = 4'd15;

  // REGISTERS
  mode_e             mode_q;
  logic              override_q;
  logic              prbs_q;
  logic [5:0]        pu_q;
  logic [5:0]        pd_q;
  logic [4:0]        phase_q;
  logic signed [3:0] offset_q;
  logic [LANES-1:0]  lanes_q;
  logic [7:0]        settle_words_q;
  logic [3:0]        settle_zq_q;
  logic [3:0]        half_trim_q;      // clock trim steps of half a phase code in the centring
  logic [1:0]        pre_q [LANES];
  logic [2:0]        post_q [LANES];
  logic [6:0]        seed_q [LANES];
  logic [15:0]       timeout_zq_q;
  logic [15:0]       timeout_ffe_q;
  logic [15:0]       timeout_phase_q;
  logic [15:0]       bits_q;
  logic              loaded_q;  // training has loaded codes since the last start
  logic [7:0]        duty_settle_q;
  logic [3:0]        clock_gain_q;
  logic [1:0]        clock_passes_q;
  logic              skip_clock_q;
  logic              skip_duty_q;
  logic [15:0]       timeout_duty_q;
  logic [15:0]       timeout_clock_q;
  logic [4:0]        trim_main_q [LANES];
  logic [4:0]        trim_clock_q;
  logic [3:0]        duty_path_q;        // path of the last duty search

  logic              write_ctrl;
  logic              start;
  logic              start_q;            // start reaches the sequencer a cycle after the write
  logic              editable;           // codes writable by software

  // TRAINING AND ZQ
  logic                train_busy;
  mode_e               link_mode;
  logic [LANES*2-1:0]  link_pre;
  logic [LANES*3-1:0]  link_post;
  logic signed [3:0]   link_offset;
  logic [4:0]          link_phase;
  step_e               step;
  logic                train_done;
  logic [3:0]          train_fail;
  logic                load_link;
  logic [LANES*2-1:0]  result_pre;
  logic [LANES*3-1:0]  result_post;
  logic [4:0]          result_phase;
  logic                zq_start;
  logic                zq_busy;
  logic                zq_done;
  logic [2:0]          zq_fail;
  logic [5:0]          zq_pu;
  logic [5:0]          zq_pd;
  logic                check_start;
  logic [LANES-1:0]    check_busy;
  logic [LANES-1:0]    check_done;
  logic [LANES*16-1:0] errors /* verilator public_flat_rd */;
  logic [1:0]          check_samplers;
  logic                zq_swap_zq;
  logic                zq_strobe_zq;
  logic                duty_start;
  logic                duty_busy;
  logic                duty_done;
  logic [2:0]          duty_fail;
  logic [4:0]          duty_code;
  logic                duty_swap;
  logic                duty_strobe;
  logic                duty_step;
  logic [3:0]          duty_path;
  logic                clock_trim_on;
  logic [4:0]          link_clock_trim;
  logic                clock_load;
  logic signed [5:0]   clock_skew;
  logic [LANES*6-1:0]  latency /* verilator public_flat_rd */;
  logic [12:0]         check_words;

  assign write_ctrl  = reg_we && (reg_addr == AddrCtrl);
  assign start       = write_ctrl && reg_wdata[0] && !reg_wdata[3] && !override_q && !train_busy;
  assign editable    = override_q;
  assign check_words = 13'((17'(bits_q) + 17'd15) >> 4);

  // REGISTER WRITES
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      mode_q          <= ModeLong;
      override_q      <= 1'b0;
      prbs_q          <= 1'b0;
      pu_q            <= 6'd32;
      pd_q            <= 6'd32;
      phase_q         <= '0;
      offset_q        <= '0;
      lanes_q         <= '1;
      settle_words_q  <= 8'd8;
      settle_zq_q     <= 4'd4;
      half_trim_q     <= 4'd4;
      timeout_zq_q    <= 16'd4;
      timeout_ffe_q   <= 16'd4096;
      timeout_phase_q <= 16'd64;
      bits_q          <= BitsLeast;
      loaded_q        <= 1'b0;
      duty_settle_q   <= 8'd64;
      clock_gain_q    <= 4'd4;
      clock_passes_q  <= 2'd3;
      skip_clock_q    <= 1'b0;
      skip_duty_q     <= 1'b0;
      timeout_duty_q  <= 16'd16;
      timeout_clock_q <= 16'd192;
      trim_clock_q    <= TrimMid;
      duty_path_q     <= PathNone;
      for (int l = 0; l < LANES; l++) begin
        pre_q[l]       <= '0;
        post_q[l]      <= '0;
        seed_q[l]      <= lane_seed(l);
        trim_main_q[l] <= TrimMid;
      end
    end else begin
      // TRAINING RESULTS
      if (zq_done) begin
        pu_q <= zq_pu;
        pd_q <= zq_pd;
      end
      // A path's trim follows its search, so it holds the result, or the last trial of a failed search.
      if (duty_start) begin
        duty_path_q <= duty_path;
      end
      if (duty_busy) begin
        if (duty_path_q == PathClock) begin
          trim_clock_q <= duty_code;
        end
        for (int l = 0; l < LANES; l++) begin
          if (duty_path_q == 4'(l)) trim_main_q[l] <= duty_code;
        end
      end
      if (clock_load) begin
        trim_clock_q <= link_clock_trim;
      end
      if (start) begin
        loaded_q <= 1'b0;
      end
      if (load_link) begin
        loaded_q <= 1'b1;
        phase_q  <= result_phase;
        for (int l = 0; l < LANES; l++) begin
          if (lanes_q[l]) begin
            pre_q[l]  <= result_pre[l*2 +: 2];
            post_q[l] <= result_post[l*3 +: 3];
          end
        end
      end

      // SOFTWARE WRITES
      if (reg_we) begin
        unique case (reg_addr)
          AddrCtrl: begin
            mode_q     <= mode_e'(reg_wdata[2:1]);
            override_q <= reg_wdata[3];
            prbs_q     <= reg_wdata[4];
          end
          AddrTrim: begin
            if (editable) begin
              pu_q <= reg_wdata[5:0];
              pd_q <= reg_wdata[13:8];
            end
          end
          AddrPhase: begin
            if (editable) phase_q <= reg_wdata[4:0];
          end
          AddrOffset: begin
            if (editable) begin
              if ($signed(reg_wdata) > 16'sd4) begin
                offset_q <= 4'sd4;
              end else if ($signed(reg_wdata) < -16'sd4) begin
                offset_q <= -4'sd4;
              end else begin
                offset_q <= reg_wdata[3:0];
              end
            end
          end
          AddrLanes:        lanes_q <= reg_wdata[LANES-1:0];
          AddrSettle: begin
            settle_words_q <= reg_wdata[7:0];
            settle_zq_q    <= reg_wdata[11:8];
            half_trim_q    <= reg_wdata[15:12];
          end
          AddrDuty: begin
            duty_settle_q  <= reg_wdata[7:0];
            clock_gain_q   <= reg_wdata[11:8];
            clock_passes_q <= reg_wdata[13:12];
            skip_clock_q   <= reg_wdata[14];
            skip_duty_q    <= reg_wdata[15];
          end
          AddrTrimClock: begin
            if (editable) trim_clock_q <= reg_wdata[4:0];
          end
          AddrTimeoutZq:    timeout_zq_q    <= reg_wdata;
          AddrTimeoutFfe:   timeout_ffe_q   <= reg_wdata;
          AddrTimeoutPhase: timeout_phase_q <= reg_wdata;
          AddrTimeoutDuty:  timeout_duty_q  <= reg_wdata;
          AddrTimeoutClock: timeout_clock_q <= reg_wdata;
          AddrBits:         bits_q <= (reg_wdata < BitsLeast) ? BitsLeast : reg_wdata;
          default: ;
        endcase
        for (int l = 0; l < LANES; l++) begin
          if (editable && reg_addr == AddrTaps + 6'(l)) begin
            pre_q[l]  <= reg_wdata[1:0];
            post_q[l] <= reg_wdata[6:4];
          end
          // Seed 0 would send all zeros, which a dead link returns, so it becomes 1.
          if (reg_addr == AddrSeed + 6'(l)) begin
            seed_q[l] <= (reg_wdata[6:0] == 7'd0) ? 7'd1 : reg_wdata[6:0];
          end
          if (editable && reg_addr == AddrTrimMain + 6'(l)) begin
            trim_main_q[l] <= reg_wdata[4:0];
          end
        end
      end
    end
  end

  // REGISTER READS
  // The address and the read data are both registered, so reg_rdata shows the register that reg_addr named two
  // clk_word edges before. The read mux then has a whole cycle, where behind the port budget it missed at the
  // slow corner.
  logic [5:0]  read_addr_q;
  logic [15:0] read_data;
  logic [15:0] status_word /* verilator public_flat_rd */;

  // A start already written counts as busy, so that a poll in the cycle before the sequencer takes it never
  // reads the done of the training before.
  assign status_word = {5'd0, loaded_q, train_fail, train_done && !start_q, train_busy || start_q, step};
  logic [15:0] reg_rdata_q;

  always_comb begin
    read_data = '0;
    unique case (read_addr_q)
      AddrCtrl:         read_data = {11'd0, prbs_q, override_q, mode_q, 1'b0};
      AddrStatus:       read_data = status_word;
      AddrTrim:         read_data = {2'd0, pd_q, 2'd0, pu_q};
      AddrPhase:        read_data = {11'd0, phase_q};
      AddrOffset:       read_data = {{12{offset_q[3]}}, offset_q};
      AddrLanes:        read_data = 16'(lanes_q);
      AddrSettle:       read_data = {half_trim_q, settle_zq_q, settle_words_q};
      AddrDuty:         read_data = {skip_duty_q, skip_clock_q, clock_passes_q, clock_gain_q, duty_settle_q};
      AddrTimeoutZq:    read_data = timeout_zq_q;
      AddrTimeoutFfe:   read_data = timeout_ffe_q;
      AddrTimeoutPhase: read_data = timeout_phase_q;
      AddrBits:         read_data = bits_q;
      AddrTimeoutDuty:  read_data = timeout_duty_q;
      AddrTimeoutClock: read_data = timeout_clock_q;
      AddrClockSkew:    read_data = 16'(clock_skew);
      AddrDutyPath:     read_data = {12'd0, duty_path_q};
      AddrTrimClock:    read_data = {11'd0, trim_clock_q};
      default: ;
    endcase
    for (int l = 0; l < LANES; l++) begin
      if (read_addr_q == AddrTaps + 6'(l))    read_data = {9'd0, post_q[l], 2'd0, pre_q[l]};
      if (read_addr_q == AddrErrors + 6'(l))  read_data = errors[l*16 +: 16];
      if (read_addr_q == AddrSeed + 6'(l))    read_data = {9'd0, seed_q[l]};
      if (read_addr_q == AddrLatency + 6'(l)) read_data = {10'd0, latency[l*6 +: 6]};
      if (read_addr_q == AddrTrimMain + 6'(l)) read_data = {11'd0, trim_main_q[l]};
    end
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      read_addr_q <= '0;
      reg_rdata_q <= '0;
      start_q     <= 1'b0;
    end else begin
      read_addr_q <= reg_addr;
      reg_rdata_q <= read_data;
      start_q     <= start;
    end
  end

  assign reg_rdata = reg_rdata_q;

  // ZQ CALIBRATION
  wphy_zq u_zq (
    .clk       (clk_word),
    .rst_n     (rst_n),
    .start     (zq_start),
    .settle    (settle_zq_q),
    .timeout   (timeout_zq_q),
    .zq_high   (zq_high),
    .zq_pd_on  (zq_pd_on),
    .zq_pu_on  (zq_pu_on),
    .zq_swap   (zq_swap_zq),
    .zq_strobe (zq_strobe_zq),
    .pu        (zq_pu),
    .pd        (zq_pd),
    .busy      (zq_busy),
    .done      (zq_done),
    .fail      (zq_fail)
  );

  // DUTY SEARCH OF ONE PATH
  wphy_duty u_duty (
    .clk       (clk_word),
    .rst_n     (rst_n),
    .start     (duty_start),
    .settle    (duty_settle_q),
    .timeout   (timeout_duty_q),
    .zq_high   (zq_high),
    .zq_swap   (duty_swap),
    .zq_strobe (duty_strobe),
    .code      (duty_code),
    .busy      (duty_busy),
    .done      (duty_done),
    .fail      (duty_fail)
  );

  // The ZQ and duty FSMs take turns on the comparator, and each holds swap and strobe low when idle.
  assign zq_swap   = zq_swap_zq | duty_swap;
  assign zq_strobe = zq_strobe_zq | duty_strobe;

  // TRAINING SEQUENCER
  wphy_train #(
    .Lanes(LANES)
  ) u_train (
    .clk              (clk_word),
    .rst_n            (rst_n),
    .start            (start_q),
    .mode             (mode_q),
    .lanes            (lanes_q),
    .settle_words     (settle_words_q),
    .timeout_ffe      (timeout_ffe_q),
    .timeout_phase    (timeout_phase_q),
    .free_check       (prbs_q),
    .skip_duty        (skip_duty_q),
    .duty_settle      (duty_settle_q),
    .duty_start       (duty_start),
    .duty_done        (duty_done),
    .duty_fail        (duty_fail),
    .duty_step        (duty_step),
    .duty_path        (duty_path),
    .skip_clock       (skip_clock_q),
    .clock_gain       (clock_gain_q),
    .clock_passes     (clock_passes_q),
    .timeout_clock    (timeout_clock_q),
    .clock_trim_start (trim_clock_q),
    .half_trim        (half_trim_q),
    .clock_trim_on    (clock_trim_on),
    .link_clock_trim  (link_clock_trim),
    .clock_load       (clock_load),
    .clock_skew       (clock_skew),
    .zq_start         (zq_start),
    .zq_done          (zq_done),
    .zq_pu_on         (zq_pu_on),
    .zq_fail          (zq_fail),
    .check_start      (check_start),
    .check_busy       (check_busy),
    .check_done       (check_done),
    .errors           (errors),
    .check_samplers   (check_samplers),
    .busy             (train_busy),
    .link_mode        (link_mode),
    .link_pre         (link_pre),
    .link_post        (link_post),
    .link_offset      (link_offset),
    .link_phase       (link_phase),
    .step             (step),
    .done             (train_done),
    .fail             (train_fail),
    .load_link        (load_link),
    .result_pre       (result_pre),
    .result_post      (result_post),
    .result_phase     (result_phase)
  );

  // SETTINGS ON THE LINK
  // Override hands every code to the registers. Otherwise training drives the link while it runs, and after it
  // the registers do, with every segment parked until training has loaded codes.
  logic              from_training;
  mode_e             mode_out;
  logic              parked;
  logic signed [3:0] offset_out;

  assign from_training = train_busy && !override_q;

  always_comb begin
    mode_out = mode_q;
    if (from_training) mode_out = link_mode;
  end

  assign parked        = !override_q && !train_busy && !loaded_q;
  assign offset_out    = from_training ? link_offset : offset_q;

  assign pun   = ~((zq_busy && !override_q) ? zq_pu : pu_q);
  assign pd    = (zq_busy && !override_q) ? zq_pd : pd_q;
  assign phase = from_training ? link_phase : phase_q;

  // DUTY TRIMS AND THE DETECTOR BUS
  logic searching;

  assign searching = duty_busy && !override_q;
  assign duty_on   = duty_step && !override_q;
  assign duty_sel  = duty_on ? duty_path : PathNone;

  always_comb begin
    trim_clock = trim_clock_q;
    if (from_training && clock_trim_on) begin
      trim_clock = link_clock_trim;
    end else if (searching && duty_path_q == PathClock) begin
      trim_clock = duty_code;
    end
    for (int l = 0; l < LANES; l++) begin
      trim_main[l*5 +: 5] = (searching && duty_path_q == 4'(l)) ? duty_code : trim_main_q[l];
    end
  end

  // CLOCK SEGMENTS
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      sel_e code;
      if (parked || mode_out == ModeCalibrate || (mode_out == ModeShort && k >= 2)) begin
        code = SelPark;
      end else begin
        code = SelMain;
      end
      clk_sel[k*3 +: 3]     = code;
      clk_sel[(4+k)*3 +: 3] = code;
    end
  end

  // CHECKERS OF THE LANES
  logic [LANES*7-1:0]  lane_prbs;
  logic [LANES*16-1:0] lane_rx;
  logic                checks_busy;
  logic                checks_done;

  wphy_check #(
    .Lanes(LANES)
  ) u_check (
    .clk      (clk_word),
    .rst_n    (rst_n),
    .start    (check_start),
    .words    (check_words),
    .prbs     (lane_prbs),
    .rx       (lane_rx),
    .samplers (check_samplers),
    .busy     (checks_busy),
    .done     (checks_done),
    .errors   (errors),
    .latency  (latency)
  );

  assign check_busy = {LANES{checks_busy}};
  assign check_done = {LANES{checks_done}};

  // FORWARDED CK250
  // The slice's 8:4 stage takes d on this copy of clk_ser, launched from flops of the same tree as the
  // gearbox, so the tree's insertion delay cancels in the gearbox window. ck250 rises when the toggle flop
  // changes and falls when the falling-edge flop has copied it, whatever the phase after reset.
  logic ck250_toggle_q;
  logic ck250_copy_q;

  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
      ck250_toggle_q <= 1'b0;
    end else begin
      ck250_toggle_q <= ~ck250_toggle_q;
    end
  end

  always_ff @(negedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
      ck250_copy_q <= 1'b0;
    end else begin
      ck250_copy_q <= ck250_toggle_q;
    end
  end

  assign ck250 = ck250_toggle_q ^ ck250_copy_q;

  // LANES
  for (genvar l = 0; l < LANES; l++) begin : g_lane
    wphy_lane u_lane (
      .clk_word       (clk_word),
      .clk_ser        (clk_ser),
      .rst_n          (rst_n),
      .word           (word[l*16 +: 16]),
      .rx_word        (rx_word[l*16 +: 16]),
      .send_prbs      (train_busy || prbs_q),
      .send_clock     (duty_on),
      .seed           (seed_q[l]),
      .prbs           (lane_prbs[l*7 +: 7]),
      .rx             (lane_rx[l*16 +: 16]),
      .mode           (mode_out),
      .park           (parked || (!override_q && !lanes_q[l])),
      .pre            (from_training ? link_pre[l*2 +: 2] : pre_q[l]),
      .post           (from_training ? link_post[l*3 +: 3] : post_q[l]),
      .offset         (offset_out),
      .d              (d[l*8 +: 8]),
      .sel            (sel[l*32*3 +: 32*3])
    );
  end

endmodule
