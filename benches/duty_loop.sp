Duty loop: the duty FSM trims a clock-pattern cursor path on its load through duty_det and zq_cal's comparator
* The supply node is vsup, as in the zq bench (note "Lane bring-up"). duty_timing.sp comes from
* benches/duty_loop.sh.
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include zq_cal.sp
.include duty_timing.sp

* SUPPLIES
Vsup vsup 0 {vdd}
Vlogic vlogic 0 {vdd}
Vbench vbench 0 {vdd}
Vseg vseg 0 {vdd}
Vterm term 0 {vdd/2}

* CK1G THROUGH 50 OHM AND THE CURSOR_PATH BENCH'S BUFFER
* The kit clkbuf_8 of the lane bench holds ck1g high 51.8 % of the period at tt, and the loop then
* walked four codes up to cancel it as well, which doubled the run. This buffer's ck1g is high
* 50.5 % of the period at tt, and the walk tries three codes. ck1g_high comes from duty_timing.sp,
* which sets the source's own high time for each case.
.subckt bench_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
V1g ck1g_src 0 PULSE(0 {vdd} 0 50p 50p {ck1g_high} 1n)
R1g ck1g_src ck1g_in 50
Xb1g ck1g_in ck1g vbench 0 bench_buffer

* CLOCK-PATTERN PATH ON THE FORWARDED-CLOCK SEGMENTS
.subckt segment_load cursor sel2 sel1 sel0 term vdd vss legs=16
xdrv cursor vss vss sel2 sel1 sel0 pg ng vdd vss seg_drv legs={legs}
xleg pg ng vdd vss vdd vss vdd vdd vss vdd vss vdd vss vdd pad vdd vss sst_leg legs={legs}
rterm pad term {800/legs}
cpad pad vss {12.5e-15*legs}
.ends
Xpath vsup 0 ck1g dt4 dt3 dt2 dt1 dt0 out outb vsup 0 cursor_path
Xload_p out 0 0 vseg term vseg 0 segment_load legs=16
Xload_n outb 0 0 vseg term vseg 0 segment_load legs=16

* DETECTOR AND CALIBRATION LEVEL
Xdet out outb vsup det_p det_n vsup 0 duty_det
Xzq zq 0 0 swap strobe vsup det_p det_n vsup vsup vsup vsup vsup vsup 0 0 0 0 0 0 high vsup 0 zq_cal
Rzq vsup zq 200
.ic v(xdet.mid_p)={vdd/2} v(xdet.held_p)={vdd/2} v(xdet.mid_n)={vdd/2} v(xdet.held_n)={vdd/2}

* LOGIC CLOCK, RESET AND START
* The clock rises at (k + 1/2) periods, midway between the reset and start steps.
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2 - 50p} {period})
Vrst rst_src 0 PWL(0 0 {2*period} 0 {2*period + 50p} {vdd})
Vstart start_src 0 PWL(0 0 {3*period} 0 {3*period + 50p} {vdd} {4*period} {vdd} {4*period + 50p} 0)
Abridge_in [clk_src rst_src start_src high_load] [clk_d rst_d start_d high_d] to_logic
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p

* DECISION INTO THE LOGIC
Xhigh_load high 0 0 vlogic vlogic high_load sky130_fd_sc_hd__buf_1

* DUTY FSM
* delay is the clock-to-output of the logic's flip-flops.
Afsm [clk_d rst_d start_d high_d]
+ [swap_d strobe_d code4_d code3_d code2_d code1_d code0_d done_d fail2_d fail1_d fail0_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["duty_cosim.vvp"] delay=150p

* LOGIC OUTPUT CELLS
Abridge_out [swap_d strobe_d code4_d code3_d code2_d code1_d code0_d done_d fail2_d fail1_d fail0_d]
+ [swap_o strobe_o code4_o code3_o code2_o code1_o code0_o done fail2 fail1 fail0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
Xout_swap swap_o 0 0 vlogic vlogic swap sky130_fd_sc_hd__buf_2
Xout_strobe strobe_o 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_2
Xout_dt4 code4_o 0 0 vlogic vlogic dt4 sky130_fd_sc_hd__buf_2
Xout_dt3 code3_o 0 0 vlogic vlogic dt3 sky130_fd_sc_hd__buf_2
Xout_dt2 code2_o 0 0 vlogic vlogic dt2 sky130_fd_sc_hd__buf_2
Xout_dt1 code1_o 0 0 vlogic vlogic dt1 sky130_fd_sc_hd__buf_2
Xout_dt0 code0_o 0 0 vlogic vlogic dt0 sky130_fd_sc_hd__buf_2

.tran 2p {t_stop} 0 10p

.control
set num_threads=1
option klu
save ck1g out det_p det_n strobe swap high done fail2 fail1 fail0 dt4 dt3 dt2 dt1 dt0 vsup

* RUN TO DONE, THEN 12 NS WITH THE CODE FOUND
* The run stops once done rises, so a walk of two codes costs no more than two. t_stop only bounds
* a walk that does not end. The stop level lies above half of every supply, where the check below
* reads done as high, and below the lowest supply.
stop when v(done) > 1.2
run
let points = length(time)
let t_done = time[points - 1]
let vd = v(vsup)[0]
let half = vd/2
let last_done = v(done)[points - 1]
let latest = t_stop - 1n
if (last_done lt half) or (t_done ge latest)
  echo "duty_loop: the loop was not done by $&t_stop s"
  quit 1
end
let t_check = t_done + 12n
delete all
stop when time > $&t_check
resume
let fail_levels = 4*v(fail2) + 2*v(fail1) + v(fail0)
meas tran fail_v find fail_levels at=$&t_check
if fail_v gt half
  echo "duty_loop: the loop ended with a fail code ($&fail_v V)"
  quit 1
end
let loop_ns = 1e9*t_done

* CODE FOUND
let code = 0
let weight = 16
foreach bit 4 3 2 1 0
  meas tran level find v(dt$bit) at=$&t_check
  let code = code + weight*(level gt half)
  let weight = weight/2
end

* RESIDUAL DUTY OF OUT AT THAT CODE
* Over the last 8 ns: the time out is high in each period, and, as the cursor_path bench takes it, the
* delay of its falls after the ck1g rises less that of its rises after the falls. The first is what the
* loop nulls, since the detector sees the bench's ck1g with its own duty error too. A measure that
* finds nothing keeps its old value, so each crossing is checked against the time it was sought from.
let window_start = t_check - 8n
let high_time = 0
let rise_delay = 0
let fall_delay = 0
let k = 0
while k lt 4
  let at = window_start + 2n*k
  let out_r = 0
  let out_f = 0
  let ck_r = 0
  let ck_f = 0
  let path_f = 0
  let path_r = 0
  meas tran out_r when v(out)=$&half rise=1 td=$&at
  meas tran out_f when v(out)=$&half fall=1 td=$&out_r
  meas tran ck_r when v(ck1g)=$&half rise=1 td=$&at
  meas tran path_f when v(out)=$&half fall=1 td=$&ck_r
  meas tran ck_f when v(ck1g)=$&half fall=1 td=$&at
  meas tran path_r when v(out)=$&half rise=1 td=$&ck_f
  if (out_r le at) or (out_f le out_r) or (ck_r le at) or (path_f le ck_r) or (ck_f le at) or (path_r le ck_f)
    echo "duty_loop: an edge of the residual window was not found after $&at s"
    quit 1
  end
  let high_time = high_time + (out_f - out_r)/4
  let fall_delay = fall_delay + (path_f - ck_r)/4
  let rise_delay = rise_delay + (path_r - ck_f)/4
  let k = k + 1
end
let residual_duty_pct = 100*(high_time/1n - 0.5)
let path_duty_pct = 100*(fall_delay - rise_delay)/1n

* DUTY OF OUT AT CODE 16, BEFORE THE FIRST DECISION
let start_high = 0
let k = 0
while k lt 4
  let at = 40n + 2n*k
  let out_r = 0
  let out_f = 0
  meas tran out_r when v(out)=$&half rise=1 td=$&at
  meas tran out_f when v(out)=$&half fall=1 td=$&out_r
  if (out_r le at) or (out_f le out_r)
    echo "duty_loop: an edge of the code-16 window was not found after $&at s"
    quit 1
  end
  let start_high = start_high + (out_f - out_r)/4
  let k = k + 1
end
let start_duty_pct = 100*(start_high/1n - 0.5)

* RIPPLE OF AN ALTERNATED PAIR AT ITS STROBES
* done rises four cycles after the last strobe, and the first strobe of a code comes settle + 3 cycles
* before it. The code's last bit differs a quarter and a whole and a quarter period before the strobe
* only when the pair alternates. The ripple repeats every 16 ns and changes sign every 8 ns, while the
* detector still settles towards the pair's mean, so a quarter of the second difference of the readings
* at the strobe and 8 and 16 ns before it gives the ripple with the settling's linear part taken out.
let det = v(det_p) - v(det_n)
let strobe_two = 0
let strobe_one = 0
let seek_two = t_done - 4.5*period
meas tran strobe_two when v(strobe)=$&half rise=1 td=$&seek_two
let seek_one = strobe_two - (settle + 3.5)*period
meas tran strobe_one when v(strobe)=$&half rise=1 td=$&seek_one
if (strobe_two le seek_two) or (strobe_one le seek_one) or (strobe_one ge strobe_two)
  echo "duty_loop: the last two strobes were not found"
  quit 1
end
let late = strobe_two - period/4
let early = strobe_two - 1.25*period
meas tran bit_late find v(dt0) at=$&late
meas tran bit_early find v(dt0) at=$&early
let pair_trial = (bit_late gt half) ne (bit_early gt half)
let pair_ripple_mv = 0
if pair_trial
  let back_one = strobe_one - 8n
  let back_two = strobe_one - 16n
  meas tran det_at find det at=$&strobe_one
  meas tran det_back_one find det at=$&back_one
  meas tran det_back_two find det at=$&back_two
  let ripple_one_mv = 1000*(det_at + det_back_two - 2*det_back_one)/4
  let back_one = strobe_two - 8n
  let back_two = strobe_two - 16n
  meas tran det_at find det at=$&strobe_two
  meas tran det_back_one find det at=$&back_one
  meas tran det_back_two find det at=$&back_two
  let ripple_two_mv = 1000*(det_at + det_back_two - 2*det_back_one)/4
  let pair_ripple_mv = (ripple_one_mv + ripple_two_mv)/2
  echo "duty_pair: ripple $&ripple_one_mv mV at swap 0, $&ripple_two_mv mV at swap 1, detector $&det_at V"
end

echo "duty_code = $&code"
echo "residual_duty_pct = $&residual_duty_pct"
echo "path_duty_pct = $&path_duty_pct"
echo "loop_ns = $&loop_ns"
echo "start_duty_pct = $&start_duty_pct"
echo "pair_trial = $&pair_trial"
echo "pair_ripple_mv = $&pair_ripple_mv"
.endc

.end
