seg_drv with legs=4 into one sst_leg with legs=4: clock segment edges, delays, park and input capacitance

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

* STREAM AT 2 Gb/s
VS_MAIN s_main 0 pwl(0 0 785p 0 815p {vdd} 1785p {vdd} 1815p 0 2285p 0 2315p {vdd} 2785p {vdd} 2815p 0 4285p 0 4315p {vdd} 5785p {vdd} 5815p 0 6285p 0 6315p {vdd} 6785p {vdd} 6815p 0 7785p 0 7815p {vdd} 8285p {vdd} 8315p 0 8785p 0 8815p {vdd})
RS_MAIN s_main b_main 50

* CURSOR BUFFERS
* The metered one feeds the pin whose input capacitance is taken. Both are four times the data
* buffer, because a clock cursor_path drives four of these pins where a data one drives sixteen.
XB_MAIN_A b_main o_main_a vdd 0 bench_buffer scale=4
VI_MAIN_A o_main_a i_main_a 0
XB_MAIN_D b_main o_main_d vdd 0 bench_buffer scale=4

* CLOCK SEGMENT WITH ITS OWN DRIVER SUPPLY
* The pad is four sixteenths of a 50 ohm side: 200 ohm to vdd/2 and 50 fF of the 200 fF pad.
XD_MAIN i_main_a 0 0 0 0 vdd main_pg main_ng vdd_drv 0 seg_drv legs=4
XL_MAIN main_pg main_ng 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 pad_main vdd 0 sst_leg legs=4
RT_MAIN pad_main half 200
CP_MAIN pad_main 0 50f

* PARKED CLOCK SEGMENT
XD_PARK0 o_main_d 0 0 0 0 0 park0_pg park0_ng vdd 0 seg_drv legs=4
XL_PARK0 park0_pg park0_ng 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 pad_park0 vdd 0 sst_leg legs=4
RT_PARK0 pad_park0 half 200
CP_PARK0 pad_park0 0 50f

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

* INPUT CAPACITANCE
* Charge into the pin over one rising edge, over vdd.
meas tran q_main integ i(vi_main_a) from=4240p to=4600p > /dev/null
let input_cap_ff = q_main/vd*1e15

* FUNCTION
* The pad is sampled in the middle of every bit from the fourth on, one delay after its input.
compose expect_main values 0 1 1 0 1 0 0 0 1 1 1 0 1 0 0 1 0 1
let function_errors = 0
let k = 3
while k lt 18
  let ts = 300e-12 + k*500e-12 + delay + 250e-12
  meas tran level find v(pad_main) at=$&ts > /dev/null
  if (level gt mid) ne expect_main[k]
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
