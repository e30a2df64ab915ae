ZQ calibration: the FSM closes the loop on the transistor comparator, then one 16-segment side at its codes
* The supply node is vsup, because a top-level node named vdd beside the header's .param vdd
* misbehaved in a long instance line (note "Lane bring-up"). zq_timing.sp comes from benches/zq.sh.
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include zq_cal.sp
.include zq_timing.sp

* SUPPLIES
Vsup vsup 0 {vdd}
Vlogic vlogic 0 {vdd}

* BOARD: THE OFF-CHIP PRECISION RESISTOR
Rzq vsup zq 200

* CALIBRATION LEVEL
Xzq zq pd_on pu_on swap strobe 0 0 0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 high vsup 0 zq_cal

* LOGIC CLOCK, RESET AND START
* The clock rises at (k + 1/2) periods, midway between the reset and start steps.
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2 - 50p} {period})
Vrst rst_src 0 PWL(0 0 {2*period} 0 {2*period + 50p} {vdd})
Vstart start_src 0 PWL(0 0 {3*period} 0 {3*period + 50p} {vdd} {4*period} {vdd} {4*period + 50p} 0)
Abridge_in [clk_src rst_src start_src high_load] [clk_d rst_d start_d high_d] to_logic
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p

* DECISION INTO THE LOGIC
* A kit buffer stands for the logic's input cell.
Xhigh_load high 0 0 vlogic vlogic high_load sky130_fd_sc_hd__buf_1

* ZQ FSM
* delay is the clock-to-output of the logic's flip-flops.
Afsm [clk_d rst_d start_d high_d]
+ [pd_on_d pu_on_d swap_d strobe_d pun5_d pun4_d pun3_d pun2_d pun1_d pun0_d pd5_d pd4_d pd3_d pd2_d pd1_d pd0_d
+ done_d fail2_d fail1_d fail0_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["zq_cosim.vvp"] delay=150p

* LOGIC OUTPUT CELLS
* Every output leaves the logic through a kit buffer, so the level sees real edges and drive.
Abridge_out [pd_on_d pu_on_d swap_d strobe_d pun5_d pun4_d pun3_d pun2_d pun1_d pun0_d pd5_d pd4_d pd3_d pd2_d pd1_d pd0_d
+ done_d fail2_d fail1_d fail0_d]
+ [pd_on_o pu_on_o swap_o strobe_o pun5_o pun4_o pun3_o pun2_o pun1_o pun0_o pd5_o pd4_o pd3_o pd2_o pd1_o pd0_o
+ done fail2 fail1 fail0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Xout_pd_on pd_on_o 0 0 vlogic vlogic pd_on sky130_fd_sc_hd__buf_2
Xout_pu_on pu_on_o 0 0 vlogic vlogic pu_on sky130_fd_sc_hd__buf_2
Xout_swap swap_o 0 0 vlogic vlogic swap sky130_fd_sc_hd__buf_2
Xout_strobe strobe_o 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2
Xout_pun5 pun5_o 0 0 vlogic vlogic pun5 sky130_fd_sc_hd__buf_2
Xout_pun4 pun4_o 0 0 vlogic vlogic pun4 sky130_fd_sc_hd__buf_2
Xout_pun3 pun3_o 0 0 vlogic vlogic pun3 sky130_fd_sc_hd__buf_2
Xout_pun2 pun2_o 0 0 vlogic vlogic pun2 sky130_fd_sc_hd__buf_2
Xout_pun1 pun1_o 0 0 vlogic vlogic pun1 sky130_fd_sc_hd__buf_2
Xout_pun0 pun0_o 0 0 vlogic vlogic pun0 sky130_fd_sc_hd__buf_2
Xout_pd5 pd5_o 0 0 vlogic vlogic pd5 sky130_fd_sc_hd__buf_2
Xout_pd4 pd4_o 0 0 vlogic vlogic pd4 sky130_fd_sc_hd__buf_2
Xout_pd3 pd3_o 0 0 vlogic vlogic pd3 sky130_fd_sc_hd__buf_2
Xout_pd2 pd2_o 0 0 vlogic vlogic pd2 sky130_fd_sc_hd__buf_2
Xout_pd1 pd1_o 0 0 vlogic vlogic pd1 sky130_fd_sc_hd__buf_2
Xout_pd0 pd0_o 0 0 vlogic vlogic pd0 sky130_fd_sc_hd__buf_2

* ONE DRIVER SIDE AT THE CODES FOUND
* Sixteen segments on one trim bus, folded into one leg of 16, with its pad forced by the bench.
* Its data switches stay off until the loop is done, then each half is measured at two pad levels.
Vside_pg side_pg_src 0 PWL(0 {vdd} {t_side} {vdd} {t_side + 50p} 0 {t_side + 2*t_phase} 0
+ {t_side + 2*t_phase + 50p} {vdd})
Vside_ng side_ng_src 0 PWL(0 0 {t_side + 2*t_phase} 0 {t_side + 2*t_phase + 50p} {vdd})
Rside_pg side_pg_src side_pg 50
Rside_ng side_ng_src side_ng 50
Xside side_pg side_ng pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 side vsup 0 sst_leg legs=16
Vside side 0 PWL(0 {vdd/2} {t_side + t_phase} {vdd/2} {t_side + t_phase + 50p} {0.75*vdd}
+ {t_side + 2*t_phase} {0.75*vdd} {t_side + 2*t_phase + 50p} {vdd/2}
+ {t_side + 3*t_phase} {vdd/2} {t_side + 3*t_phase + 50p} {0.25*vdd})

* A 1 ns maximum step gave the same codes and impedances as 100 ps at tt, in 40 % less CPU time.
.tran 5p {t_side + 4*t_phase} 0 1n

.control
set num_threads=1
save zq xzq.replica xzq.ref xzq.inp xzq.inn strobe swap pu_on pd_on high
+ pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 done fail2 fail1 fail0 side vsup vside#branch
run
let vd = v(vsup)[0]
let half = vd/2
let tenth = vd/10

* LOOP FINISHED
meas tran done_v find v(done) at=$&t_side
let fail_levels = 4*v(fail2) + 2*v(fail1) + v(fail0)
meas tran fail_v find fail_levels at=$&t_side
if (done_v lt half) or (fail_v gt half)
  echo "zq: the loop was not done without a fail code at $&t_side s (done $&done_v V, fail $&fail_v)"
  quit 1
end
meas tran loop_s when v(done)=$&half rise=1
let loop_ns = 1e9*loop_s

* CODES
let pd_code = 0
let pu_code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran pd_bit find v(pd$bit) at=$&t_side
  meas tran pun_bit find v(pun$bit) at=$&t_side
  let pd_code = pd_code + weight*(pd_bit gt half)
  let pu_code = pu_code + weight*(pun_bit lt half)
  let weight = weight/2
end

* COMPARATOR INPUT AT EACH STROBE
* The error is the differential input 50 ps before the strobe passes a tenth of vdd, ahead of the
* clock feedthrough, against the compared node minus vdd/2, with the sign of the chop. It holds the
* settling of the switches and of the reference. A loop that is done without a fail code made
* exactly 24 comparisons.
let input_diff = v(xzq.inp) - v(xzq.inn)
let node_diff = v(pu_on)/vd*v(xzq.replica) + (1 - v(pu_on)/vd)*v(zq) - half
let chop_sign = 1 - 2*v(swap)/vd
let input_error = input_diff - chop_sign*node_diff
let input_error_mv = 0
let k = 1
while k le 24
  meas tran strobe_s when v(strobe)=$&tenth rise=$&k
  let sample_s = strobe_s - 50p
  meas tran deviation_v find input_error at=$&sample_s
  if abs(1e3*deviation_v) gt abs(input_error_mv)
    let input_error_mv = 1e3*deviation_v
  end
  let k = k + 1
end

* ONE SIDE, EACH HALF AT TWO PAD LEVELS
let at_up_mid = t_side + t_phase - 1n
let at_up_link = t_side + 2*t_phase - 1n
let at_down_mid = t_side + 3*t_phase - 1n
let at_down_link = t_side + 4*t_phase - 1n
meas tran up_mid_i find i(vside) at=$&at_up_mid
meas tran up_link_i find i(vside) at=$&at_up_link
meas tran down_mid_i find i(vside) at=$&at_down_mid
meas tran down_link_i find i(vside) at=$&at_down_link
let pullup_ohm_mid = 0.5*vd/up_mid_i
let pullup_ohm_link = 0.25*vd/up_link_i
let pulldown_ohm_mid = -0.5*vd/down_mid_i
let pulldown_ohm_link = -0.25*vd/down_link_i
let pullup_ohm = pullup_ohm_mid
if abs(pullup_ohm_link - 50) gt abs(pullup_ohm_mid - 50)
  let pullup_ohm = pullup_ohm_link
end
let pulldown_ohm = pulldown_ohm_mid
if abs(pulldown_ohm_link - 50) gt abs(pulldown_ohm_mid - 50)
  let pulldown_ohm = pulldown_ohm_link
end

* FIGURES
echo "pullup_ohm = $&pullup_ohm"
echo "pulldown_ohm = $&pulldown_ohm"
echo "pu_code = $&pu_code"
echo "pd_code = $&pd_code"
echo "pullup_ohm_mid = $&pullup_ohm_mid"
echo "pullup_ohm_link = $&pullup_ohm_link"
echo "pulldown_ohm_mid = $&pulldown_ohm_mid"
echo "pulldown_ohm_link = $&pulldown_ohm_link"
echo "input_error_mv = $&input_error_mv"
echo "loop_ns = $&loop_ns"
.endc

.end
