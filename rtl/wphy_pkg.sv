// Shared types and constants of the write-direction DQ logic.
package wphy_pkg;

  // FAIL CODES
  typedef enum logic [3:0] {
    FailNone          = 4'd0,
    FailPdEnd         = 4'd1,   // pull-down code at 0 or 63
    FailPuEnd         = 4'd2,   // pull-up code at 0 or 63
    FailZqTimeout     = 4'd3,
    FailFfeTimeout    = 4'd4,
    FailPhaseTimeout  = 4'd5,
    FailNoErrorFree   = 4'd6,   // a lane found no error-free point
    FailNoOverlap     = 4'd7,   // the lanes' error-free phase ranges do not overlap
    FailDutyEnd       = 4'd8,   // a duty search left its trim range or ended at 0 or 31
    FailDutyTimeout   = 4'd9,
    FailClockEnd      = 4'd10,  // the clock trim in training reached 0 or 31
    FailClockTimeout  = 4'd11
  } fail_e;

  // OUTCOME OF ONE DUTY SEARCH (wphy_duty)
  typedef enum logic [2:0] {
    DutyNone    = 3'd0,
    DutyEnd     = 3'd1,
    DutyTimeout = 3'd2
  } duty_fail_e;

  // SEGMENT SELECT CODES
  typedef enum logic [2:0] {
    SelPark = 3'd0,
    SelMain = 3'd1,
    SelPre  = 3'd2,
    SelPost = 3'd3,
    SelHigh = 3'd4,
    SelLow  = 3'd5
  } sel_e;

  // MODES
  typedef enum logic [1:0] {
    ModeLong      = 2'd0,
    ModeShort     = 2'd1,
    ModeMargin    = 2'd2,
    ModeCalibrate = 2'd3
  } mode_e;

  // TRAINING STEPS AS SHOWN IN STATUS
  typedef enum logic [3:0] {
    StepIdle    = 4'd0,
    StepZqPd    = 4'd1,
    StepZqPu    = 4'd2,
    StepSearch  = 4'd3,
    StepCompare = 4'd4,
    StepScan    = 4'd5,
    StepCentre  = 4'd6,
    StepDuty    = 4'd7,
    StepClock   = 4'd8
  } step_e;

  // PRBS7
  // Bit n = bit(n-7) xor bit(n-6); the state holds the seven bits before the next one, newest in bit 0.
  function automatic logic [6:0] prbs7_step(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  // Reset seed of lane n: the state 16n bits after seed 0x01.
  function automatic logic [6:0] lane_seed(input int unsigned lane);
    logic [6:0] state;
    state = 7'h01;
    for (int unsigned i = 0; i < 16 * lane; i++) begin
      state = prbs7_step(state);
    end
    return state;
  endfunction

  // TAPS OF THE 12-SEGMENT DATA SET ON 16 SEGMENTS
  // round(code * 16 / 12), half up
  function automatic logic [1:0] pre_to_long(input logic [1:0] pre);
    unique case (pre)
      2'd0:    return 2'd0;
      2'd1:    return 2'd1;
      default: return 2'd3;
    endcase
  endfunction

  function automatic logic [2:0] post_to_long(input logic [2:0] post);
    unique case (post)
      3'd0:    return 3'd0;
      3'd1:    return 3'd1;
      3'd2:    return 3'd3;
      3'd3:    return 3'd4;
      3'd4:    return 3'd5;
      default: return 3'd7;
    endcase
  endfunction

endpackage
