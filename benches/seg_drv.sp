seg_drv with one sst_leg: tap select, park, edges, delays and input capacitance

VSUP vdd 0 {vdd}
VHALF half 0 {vdd/2}
VDRV vdd_drv 0 {vdd}

* BENCH BUFFER
* Its load stands for the other segment inputs on the same cursor_path output and their wire.
* Its pfets are sized for equal rise and fall, because the pad delay is taken from the pin.
.subckt bench_buffer in out vdd vss scale=1
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={scale}
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={scale}
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=11 L=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 m={scale}
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={scale}
Cload out vss {60e-15*scale}
.ends

* STREAMS AT 2 Gb/s
VS_MAIN s_main 0 pwl(0 0 785p 0 815p {vdd} 1785p {vdd} 1815p 0 2285p 0 2315p {vdd} 2785p {vdd} 2815p 0 4285p 0 4315p {vdd} 5785p {vdd} 5815p 0 6285p 0 6315p {vdd} 6785p {vdd} 6815p 0 7785p 0 7815p {vdd} 8285p {vdd} 8315p 0 8785p 0 8815p {vdd})
RS_MAIN s_main b_main 50
VS_PRE s_pre 0 pwl(0 0 285p 0 315p {vdd} 785p {vdd} 815p 0 1785p 0 1815p {vdd} 2785p {vdd} 2815p 0 3285p 0 3315p {vdd} 3785p {vdd} 3815p 0 4285p 0 4315p {vdd} 5285p {vdd} 5315p 0 6785p 0 6815p {vdd} 7785p {vdd} 7815p 0 8285p 0 8315p {vdd} 8785p {vdd} 8815p 0)
RS_PRE s_pre b_pre 50
VS_POST s_post 0 pwl(0 0 785p 0 815p {vdd} 1285p {vdd} 1315p 0 2285p 0 2315p {vdd} 3785p {vdd} 3815p 0 4785p 0 4815p {vdd} 5285p {vdd} 5315p 0 5785p 0 5815p {vdd} 6785p {vdd} 6815p 0 7285p 0 7315p {vdd} 8285p {vdd} 8315p 0)
RS_POST s_post b_post 50

* CURSOR BUFFERS
* The metered ones feed the pins whose input capacitance is taken.
XB_MAIN_A b_main o_main_a vdd 0 bench_buffer
VI_MAIN_A o_main_a i_main_a 0
XB_PRE_A b_pre o_pre_a vdd 0 bench_buffer
VI_PRE_A o_pre_a i_pre_a 0
XB_POST_A b_post o_post_a vdd 0 bench_buffer
VI_POST_A o_post_a i_post_a 0
XB_PRE_B b_pre o_pre_b vdd 0 bench_buffer
VI_PRE_B o_pre_b i_pre_b 0
XB_POST_B b_post o_post_b vdd 0 bench_buffer
VI_POST_B o_post_b i_post_b 0
XB_MAIN_B b_main o_main_b vdd 0 bench_buffer
XB_PRE_C b_pre o_pre_c vdd 0 bench_buffer
XB_POST_C b_post o_post_c vdd 0 bench_buffer
XB_MAIN_D b_main o_main_d vdd 0 bench_buffer
XB_PRE_D b_pre o_pre_d vdd 0 bench_buffer
XB_POST_D b_post o_post_d vdd 0 bench_buffer

* SEGMENT ON MAIN WITH ITS OWN DRIVER SUPPLY
* Each pad is one sixteenth of a 50 ohm side: 800 ohm to vdd/2 and 12.5 fF of the 200 fF pad.
* Its pre pin is idle and its post pin reaches tap_mux, the two other loads a pin can present.
* The legs take trim code 42 here, 21 on pre and 63 on post, the pull-up code active-low.
XD_MAIN i_main_a i_pre_a i_post_a 0 0 vdd main_pg main_ng vdd_drv 0 seg_drv
XL_MAIN main_pg main_ng 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 pad_main vdd 0 sst_leg
RT_MAIN pad_main half 800
CP_MAIN pad_main 0 12.5f

* PRE AND POST
* Their pins take the streams as they come, because the level wires them to the inverted outputs.
XD_PRE o_main_b i_pre_b o_post_c 0 vdd 0 pre_pg pre_ng vdd 0 seg_drv
XL_PRE pre_pg pre_ng vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd pad_pre vdd 0 sst_leg
RT_PRE pad_pre half 800
CP_PRE pad_pre 0 12.5f
XD_POST o_main_b o_pre_c i_post_b 0 vdd vdd post_pg post_ng vdd 0 seg_drv
XL_POST post_pg post_ng 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd pad_post vdd 0 sst_leg
RT_POST pad_post half 800
CP_POST pad_post 0 12.5f

* STATIC LEVELS AND PARK
XD_HIGH o_main_d o_pre_d o_post_d vdd 0 0 high_pg high_ng vdd 0 seg_drv
XL_HIGH high_pg high_ng 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 pad_high vdd 0 sst_leg
RT_HIGH pad_high half 800
CP_HIGH pad_high 0 12.5f
XD_LOW o_main_d o_pre_d o_post_d vdd 0 vdd low_pg low_ng vdd 0 seg_drv
XL_LOW low_pg low_ng 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 pad_low vdd 0 sst_leg
RT_LOW pad_low half 800
CP_LOW pad_low 0 12.5f
XD_PARK0 o_main_d o_pre_d o_post_d 0 0 0 park0_pg park0_ng vdd 0 seg_drv
XL_PARK0 park0_pg park0_ng 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 pad_park0 vdd 0 sst_leg
RT_PARK0 pad_park0 half 800
CP_PARK0 pad_park0 0 12.5f
XD_PARK6 o_main_d o_pre_d o_post_d vdd vdd 0 park6_pg park6_ng vdd 0 seg_drv
XL_PARK6 park6_pg park6_ng 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 pad_park6 vdd 0 sst_leg
RT_PARK6 pad_park6 half 800
CP_PARK6 pad_park6 0 12.5f
XD_PARK7 o_main_d o_pre_d o_post_d vdd vdd vdd park7_pg park7_ng vdd 0 seg_drv
XL_PARK7 park7_pg park7_ng 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 pad_park7 vdd 0 sst_leg
RT_PARK7 pad_park7 half 800
CP_PARK7 pad_park7 0 12.5f

.control
set num_threads=1
tran 5p 9600p

let vd = v(vdd)[0]
let mid = vd/2

* PAD LEVELS
meas tran vhi find v(pad_main) at=5780p > /dev/null
meas tran vlo find v(pad_main) at=7780p > /dev/null
let v20 = vlo + 0.2*(vhi - vlo)
let v80 = vlo + 0.8*(vhi - vlo)
let v50 = (vhi + vlo)/2

* EDGES AND DELAYS
meas tran t_rise trig v(pad_main) val=$&v20 rise=1 td=4300p targ v(pad_main) val=$&v80 rise=1 td=4300p > /dev/null
meas tran t_fall trig v(pad_main) val=$&v80 fall=1 td=5800p targ v(pad_main) val=$&v20 fall=1 td=5800p > /dev/null
meas tran t_up trig v(i_main_a) val=$&mid rise=1 td=4200p targ v(pad_main) val=$&v50 rise=1 td=4300p > /dev/null
meas tran t_down trig v(i_main_a) val=$&mid fall=1 td=5700p targ v(pad_main) val=$&v50 fall=1 td=5800p > /dev/null
let rise_ps = t_rise*1e12
let fall_ps = t_fall*1e12
let delay_rise_ps = t_up*1e12
let delay_fall_ps = t_down*1e12
let delay_mismatch_ps = abs(t_up - t_down)*1e12
let delay = (t_up + t_down)/2

* BREAK BEFORE MAKE
* Switch gates, each taken 0.45 V from its own rail, where the switch starts to conduct.
let von = vd - 0.45
meas tran t_down_off when v(main_ng)=0.45 fall=1 td=4300p > /dev/null
meas tran t_up_on when v(main_pg)=$&von fall=1 td=4300p > /dev/null
meas tran t_up_off when v(main_pg)=$&von rise=1 td=5800p > /dev/null
meas tran t_down_on when v(main_ng)=0.45 rise=1 td=5800p > /dev/null
let make_up_ps = (t_up_on - t_down_off)*1e12
let make_down_ps = (t_down_on - t_up_off)*1e12

* DRIVER ENERGY
* The window from the third bit on holds 10 edges of main.
meas tran q_drv integ i(vdrv) from=1300p to=9300p > /dev/null
let energy_per_edge_fj = -q_drv*vd/10*1e15

* PRE AND POST PATHS
meas tran t_pre_up trig v(i_pre_b) val=$&mid rise=1 td=3200p targ v(pad_pre) val=$&mid rise=1 td=3300p > /dev/null
meas tran t_pre_down trig v(i_pre_b) val=$&mid fall=1 td=2700p targ v(pad_pre) val=$&mid fall=1 td=2800p > /dev/null
meas tran t_post_up trig v(i_post_b) val=$&mid rise=1 td=2200p targ v(pad_post) val=$&mid rise=1 td=2300p > /dev/null
meas tran t_post_down trig v(i_post_b) val=$&mid fall=1 td=3700p targ v(pad_post) val=$&mid fall=1 td=3800p > /dev/null
let pre_mismatch_ps = abs(t_pre_up - t_pre_down)*1e12
let post_mismatch_ps = abs(t_post_up - t_post_down)*1e12
let pre_skew = abs(t_pre_up + t_pre_down - t_up - t_down)/2*1e12
let post_skew = abs(t_post_up + t_post_down - t_up - t_down)/2*1e12
let tap_skew_ps = pre_skew
if post_skew gt pre_skew
  let tap_skew_ps = post_skew
end

* INPUT CAPACITANCE
* Charge into the pin over one rising edge, over vdd. A selected pin reaches data, a half
* selected one stops at its mux node and an idle one at its own select gate.
meas tran q_main integ i(vi_main_a) from=4240p to=4600p > /dev/null
let cin_main_ff = q_main/vd*1e15
meas tran q_pre integ i(vi_pre_b) from=3240p to=3600p > /dev/null
let cin_pre_ff = q_pre/vd*1e15
meas tran q_post integ i(vi_post_b) from=2240p to=2600p > /dev/null
let cin_post_ff = q_post/vd*1e15
meas tran q_half integ i(vi_post_a) from=2240p to=2600p > /dev/null
let cin_half_ff = q_half/vd*1e15
meas tran q_idle integ i(vi_pre_a) from=3240p to=3600p > /dev/null
let cin_idle_ff = q_idle/vd*1e15
let input_cap_ff = cin_main_ff
if cin_pre_ff gt input_cap_ff
  let input_cap_ff = cin_pre_ff
end
if cin_post_ff gt input_cap_ff
  let input_cap_ff = cin_post_ff
end

* FUNCTION
* Each pad is sampled in the middle of every bit from the fourth on, one main delay after its input.
compose expect_main values 0 1 1 0 1 0 0 0 1 1 1 0 1 0 0 1 0 1
compose expect_pre values 1 0 0 1 1 0 1 0 1 1 0 0 0 1 1 0 1 0
compose expect_post values 0 1 0 0 1 1 1 0 0 1 0 1 1 0 1 1 0 0
let function_errors = 0
let k = 3
while k lt 18
  let ts = 300e-12 + k*500e-12 + delay + 250e-12
  meas tran level find v(pad_main) at=$&ts > /dev/null
  if (level gt mid) ne expect_main[k]
    let function_errors = function_errors + 1
  end
  meas tran level find v(pad_pre) at=$&ts > /dev/null
  if (level gt mid) ne expect_pre[k]
    let function_errors = function_errors + 1
  end
  meas tran level find v(pad_post) at=$&ts > /dev/null
  if (level gt mid) ne expect_post[k]
    let function_errors = function_errors + 1
  end
  meas tran level find v(pad_high) at=$&ts > /dev/null
  if level lt mid
    let function_errors = function_errors + 1
  end
  meas tran level find v(pad_low) at=$&ts > /dev/null
  if level gt mid
    let function_errors = function_errors + 1
  end
  let k = k + 1
end

* PARK
* A parked segment keeps pg within 0.2 V of vdd, ng within 0.2 V of vss and its pad at vdd/2.
let park_errors = 0
if vecmin(v(park0_pg)) lt vd - 0.2
  let park_errors = park_errors + 1
end
if vecmax(v(park0_ng)) gt 0.2
  let park_errors = park_errors + 1
end
meas tran level find v(pad_park0) at=9500p > /dev/null
if abs(level - mid) gt 0.02
  let park_errors = park_errors + 1
end
if vecmin(v(park6_pg)) lt vd - 0.2
  let park_errors = park_errors + 1
end
if vecmax(v(park6_ng)) gt 0.2
  let park_errors = park_errors + 1
end
meas tran level find v(pad_park6) at=9500p > /dev/null
if abs(level - mid) gt 0.02
  let park_errors = park_errors + 1
end
if vecmin(v(park7_pg)) lt vd - 0.2
  let park_errors = park_errors + 1
end
if vecmax(v(park7_ng)) gt 0.2
  let park_errors = park_errors + 1
end
meas tran level find v(pad_park7) at=9500p > /dev/null
if abs(level - mid) gt 0.02
  let park_errors = park_errors + 1
end

* FIGURES
echo "function_errors = $&function_errors"
echo "park_errors = $&park_errors"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_mismatch_ps = $&delay_mismatch_ps"
echo "make_up_ps = $&make_up_ps"
echo "make_down_ps = $&make_down_ps"
echo "pre_mismatch_ps = $&pre_mismatch_ps"
echo "post_mismatch_ps = $&post_mismatch_ps"
echo "tap_skew_ps = $&tap_skew_ps"
echo "cin_main_ff = $&cin_main_ff"
echo "cin_pre_ff = $&cin_pre_ff"
echo "cin_post_ff = $&cin_post_ff"
echo "cin_half_ff = $&cin_half_ff"
echo "cin_idle_ff = $&cin_idle_ff"
echo "input_cap_ff = $&input_cap_ff"
echo "energy_per_edge_fj = $&energy_per_edge_fj"

* CROSSING
* The rising and the falling pad edge, each aligned at its own input crossing, stand for the two
* sides of the pair. Their crossing is given against the middle of the swing.
meas tran t_in_rise when v(i_main_a)=$&mid rise=1 td=4200p > /dev/null
meas tran t_in_fall when v(i_main_a)=$&mid fall=1 td=5700p > /dev/null
let first_rise = floor(t_in_rise/5e-12 + 0.5)
let first_fall = floor(t_in_fall/5e-12 + 0.5)
let last_rise = first_rise + 120
let last_fall = first_fall + 120
set first_rise = $&first_rise
set first_fall = $&first_fall
set last_rise = $&last_rise
set last_fall = $&last_fall
set v50 = $&v50
* linearize keeps the 5 ps step of the transient
linearize v(pad_main)
let rising = v(pad_main)[$first_rise,$last_rise]
let falling = v(pad_main)[$first_fall,$last_fall]
let gap = rising - falling
let cross_mv = 1e3
let k = 1
while k lt 120
  if gap[k-1] lt 0
    if gap[k] ge 0
      let share = -gap[k-1]/(gap[k] - gap[k-1])
      let cross_mv = (rising[k-1] + share*(rising[k] - rising[k-1]) - $v50)*1e3
      break
    end
  end
  let k = k + 1
end
echo "cross_mv = $&cross_mv"
.endc

.end
