serialiser chain: PRBS7 words through 8:4, 4:2, ffe_retime and four cursor paths at 2 Gb/s

* SUPPLIES
vser vdd_ser 0 {vdd}
vcur vdd_cur 0 {vdd}
vbench vbench 0 {vdd}

* BENCH BUFFER AND SEG_DRV LOAD
.subckt bench_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* Stands in for 16 seg_drv cursor inputs of 4 fF and 40 fF of wire until seg_drv exists.
.subckt seg_load in vdd vss
xp y in vdd vdd sky130_fd_pr__pfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=16
xn y in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xw in vss sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
.ends

* CLOCKS
* ck1g starts 0.1 ps late. With all three pulses at t = 0 the run stopped at 31.5 ns
* with a timestep too small at that breakpoint.
vck250 sck250 0 pulse(0 {vdd} 0 50p 50p 1950p 4n)
vck500 sck500 0 pulse(0 {vdd} 0 50p 50p 950p 2n)
vck1g sck1g 0 pulse(0 {vdd} 0.1p 50p 50p 450p 1n)
rck250 sck250 bck250 50
rck500 sck500 bck500 50
rck1g sck1g bck1g 50
xbck250 bck250 ck250 vbench 0 bench_buffer
xbck500 bck500 ck500 vbench 0 bench_buffer
xbck1g bck1g ck1g vbench 0 bench_buffer

* DATA WORDS
* Sixteen words of PRBS7, d0 sent first. Even words change 0.2 ns and odd words 1.8 ns
* after the ck250 rise.
vd0 sd0 0 pwl(0 {vdd} 200p {vdd} 250p 0 13800p 0 13850p {vdd} 16200p {vdd} 16250p 0 21800p 0 21850p {vdd} 24200p {vdd} 24250p 0 37800p 0 37850p {vdd} 53800p {vdd} 53850p 0 61800p 0 61850p {vdd})
vd1 sd1 0 pwl(0 {vdd} 200p {vdd} 250p 0 13800p 0 13850p {vdd} 16200p {vdd} 16250p 0 21800p 0 21850p {vdd} 29800p {vdd} 29850p 0 37800p 0 37850p {vdd} 48200p {vdd} 48250p 0 53800p 0 53850p {vdd} 56200p {vdd} 56250p 0 61800p 0 61850p {vdd})
vd2 sd2 0 pwl(0 {vdd} 200p {vdd} 250p 0 8200p 0 8250p {vdd} 29800p {vdd} 29850p 0 32200p 0 32250p {vdd} 37800p {vdd} 37850p 0 53800p 0 53850p {vdd})
vd3 sd3 0 pwl(0 {vdd} 200p {vdd} 250p 0 13800p 0 13850p {vdd} 16200p {vdd} 16250p 0 24200p 0 24250p {vdd} 29800p {vdd} 29850p 0 37800p 0 37850p {vdd} 45800p {vdd} 45850p 0 48200p 0 48250p {vdd} 56200p {vdd} 56250p 0 61800p 0 61850p {vdd})
vd4 sd4 0 pwl(0 {vdd} 200p {vdd} 250p 0 5800p 0 5850p {vdd} 13800p {vdd} 13850p 0 16200p 0 16250p {vdd} 32200p {vdd} 32250p 0 37800p 0 37850p {vdd} 45800p {vdd} 45850p 0 56200p 0 56250p {vdd})
vd5 sd5 0 pwl(0 {vdd} 200p {vdd} 250p 0 5800p 0 5850p {vdd} 8200p {vdd} 8250p 0 16200p 0 16250p {vdd} 21800p {vdd} 21850p 0 24200p 0 24250p {vdd} 37800p {vdd} 37850p 0 40200p 0 40250p {vdd} 53800p {vdd} 53850p 0 61800p 0 61850p {vdd})
vd6 sd6 0 pwl(0 0 200p 0 250p {vdd} 5800p {vdd} 5850p 0 13800p 0 13850p {vdd} 16200p {vdd} 16250p 0 21800p 0 21850p {vdd} 24200p {vdd} 24250p 0 29800p 0 29850p {vdd} 32200p {vdd} 32250p 0 37800p 0 37850p {vdd})
vd7 sd7 0 pwl(0 {vdd} 200p {vdd} 250p 0 24200p 0 24250p {vdd} 29800p {vdd} 29850p 0 48200p 0 48250p {vdd} 56200p {vdd} 56250p 0)
rd0 sd0 bd0 50
rd1 sd1 bd1 50
rd2 sd2 bd2 50
rd3 sd3 bd3 50
rd4 sd4 bd4 50
rd5 sd5 bd5 50
rd6 sd6 bd6 50
rd7 sd7 bd7 50
xbd0 bd0 d0 vbench 0 bench_buffer
xbd1 bd1 d1 vbench 0 bench_buffer
xbd2 bd2 d2 vbench 0 bench_buffer
xbd3 bd3 d3 vbench 0 bench_buffer
xbd4 bd4 d4 vbench 0 bench_buffer
xbd5 bd5 d5 vbench 0 bench_buffer
xbd6 bd6 d6 vbench 0 bench_buffer
xbd7 bd7 d7 vbench 0 bench_buffer

* 8:4 AND 4:2
xs84a d0 d4 ck250 q04 vdd_ser 0 ser2_latch_mux
xs84b d2 d6 ck250 q26 vdd_ser 0 ser2_latch_mux
xs84c d1 d5 ck250 q15 vdd_ser 0 ser2_latch_mux
xs84d d3 d7 ck250 q37 vdd_ser 0 ser2_latch_mux
xs42e q04 q26 ck500 even vdd_ser 0 ser2_latch_mux
xs42o q15 q37 ck500 odd vdd_ser 0 ser2_latch_mux

* RETIMING AND CURSORS
* xcfwd is the forwarded-clock pattern generator, high while ck1g is low.
xffe even odd ck1g e_pre o_pre e_main o_main e_post o_post vdd_cur 0 ffe_retime
xcpre e_pre o_pre ck1g vdd_cur 0 0 0 0 pre preb vdd_cur 0 cursor_path
xcmain e_main o_main ck1g vdd_cur 0 0 0 0 main mainb vdd_cur 0 cursor_path
xcpost e_post o_post ck1g vdd_cur 0 0 0 0 post postb vdd_cur 0 cursor_path
xcfwd vdd_cur 0 ck1g vdd_cur 0 0 0 0 fwd fwdb vdd_cur 0 cursor_path

* LOADS
xlpre pre vbench 0 seg_load
xlpreb preb vbench 0 seg_load
xlmain main vbench 0 seg_load
xlmainb mainb vbench 0 seg_load
xlpost post vbench 0 seg_load
xlpostb postb vbench 0 seg_load
xlfwd fwd vbench 0 seg_load
xlfwdb fwdb vbench 0 seg_load

.control
set num_threads=1
option klu
save v(vdd_ser) i(vser) i(vcur) ck250 ck500 ck1g d0 d1 d2 d3 d4 d5 d6 d7 q04 q26 q15 q37 even odd
save e_pre o_pre e_main o_main e_post o_post pre preb main mainb post postb fwd fwdb
save xs84a.ckb xs84b.ckb xs84c.ckb xs84d.ckb xs42e.ckb xs42o.ckb
save xs84a.s0 xs84a.s1 xs84a.s2 xs84a.q1 xs84b.s0 xs84b.s1 xs84b.s2 xs84b.q1
save xs84c.s0 xs84c.s1 xs84c.s2 xs84c.q1 xs84d.s0 xs84d.s1 xs84d.s2 xs84d.q1
save xs42e.s0 xs42e.s1 xs42e.s2 xs42e.q1 xs42o.s0 xs42o.s1 xs42o.s2 xs42o.q1
save xffe.ckp xffe.ckn xffe.es1 xffe.es2 xffe.es3 xffe.os1 xffe.os2 xffe.os3 xffe.os4 xffe.oq1
save xcpre.ckp xcpre.ckn xcpre.eb xcpre.ob xcmain.ckp xcmain.ckn xcmain.eb xcmain.ob
save xcpost.ckp xcpost.ckn xcpost.eb xcpost.ob
tran 1p 69n 0 4p
linearize

* CROSSING GRID
* Crossings are found on the 1 ps grid and placed by linear interpolation. Windows and
* edges in the first 8 ns, while the latches fill, are left out.
let supply = mean(v(vdd_ser))
let half = supply/2
let points = length(time)
let dt = time[1] - time[0]
let tnext = time[1,points-1]
let far = 1
let steady = tnext gt 8n

* CLOCK EDGE PHASES
* Rising and falling 50 % points of each clock node, as a phase of its own period.
set clocks = ( ck250 ck500 ck1g xs84a.ckb xs84b.ckb xs84c.ckb xs84d.ckb xs42e.ckb xs42o.ckb xffe.ckp xffe.ckn xcpre.ckp xcpre.ckn xcmain.ckp xcmain.ckn xcpost.ckp xcpost.ckn )
set periods = ( 4n 2n 1n 4n 4n 4n 4n 2n 2n 1n 1n 1n 1n 1n 1n 1n 1n )
let row = 1
let phase_rise = vector(17)
let phase_fall = vector(17)
foreach node $clocks
  set period = $periods[$&row]
  let x0 = v($node)[0,points-2]
  let x1 = v($node)[1,points-1]
  let up = (x0 lt half)*(x1 ge half)
  let down = (x0 ge half)*(x1 lt half)
  let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - up - down)
  let phase = tcross - $period*floor(tcross/$period)
  let phase_rise[row-1] = mean(phase*up)/mean(up)
  let phase_fall[row-1] = mean(phase*down)/mean(down)
  let row = row + 1
end

* SER2 LATCH WINDOWS
* Setup runs from the storage node settling to the first gate edge that closes the input
* stage, hold from the last such edge to the next input change.
set cells = ( xs84a xs84b xs84c xs84d xs42e xs42o )
set first_inputs = ( d0 d2 d1 d3 q04 q15 )
set second_inputs = ( d4 d6 d5 d7 q26 q37 )
set cell_periods = ( 4n 4n 4n 4n 2n 2n )
let setup84 = far
let hold84 = far
let setup42 = far
let hold42 = far
let cellrow = 1
foreach cell $cells
  set period = $cell_periods[$&cellrow]
  let pinrow = floor(cellrow/5)
  let pin_fall = phase_fall[pinrow]
  let pin_rise = phase_rise[pinrow]
  let ckb_rise = phase_rise[cellrow+2]
  let ckb_fall = phase_fall[cellrow+2]
  let setup = far
  let hold = far
  set storage = ( {$cell}.s0 {$cell}.s1 {$cell}.s2 )
  set inputs = ( $first_inputs[$&cellrow] $second_inputs[$&cellrow] {$cell}.q1 )
  let latch = 1
  foreach node $storage
    if latch lt 3
      let early = pin_fall
      let late = ckb_rise
    else
      let early = pin_rise
      let late = ckb_fall
    end
    set input = $inputs[$&latch]
    let x0 = v($node)[0,points-2]
    let x1 = v($node)[1,points-1]
    let crossing = ((x0 lt half)*(x1 ge half) + (x0 ge half)*(x1 lt half))*steady
    let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - crossing)
    let gap = early - tcross
    let gap = gap - $period*floor(gap/$period)
    let setup = min(setup, vecmin(gap*crossing + far*(1 - crossing)))
    let x0 = v($input)[0,points-2]
    let x1 = v($input)[1,points-1]
    let crossing = ((x0 lt half)*(x1 ge half) + (x0 ge half)*(x1 lt half))*steady
    let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - crossing)
    let gap = tcross - late
    let gap = gap - $period*floor(gap/$period)
    let hold = min(hold, vecmin(gap*crossing + far*(1 - crossing)))
    let latch = latch + 1
  end
  if cellrow lt 5
    let setup84 = min(setup84, setup)
    let hold84 = min(hold84, hold)
  else
    let setup42 = min(setup42, setup)
    let hold42 = min(hold42, hold)
  end
  let cellrow = cellrow + 1
end

* FFE_RETIME LATCH WINDOWS
set storage = ( xffe.es1 xffe.es2 xffe.es3 xffe.os1 xffe.os2 xffe.os3 xffe.os4 )
set inputs = ( even e_pre o_main odd xffe.oq1 o_pre e_main )
compose open_high values 1 0 1 1 0 1 0
let closing_early = open_high*min(phase_fall[9], phase_rise[10]) + (1 - open_high)*min(phase_rise[9], phase_fall[10])
let closing_late = open_high*max(phase_fall[9], phase_rise[10]) + (1 - open_high)*max(phase_rise[9], phase_fall[10])
let setupffe = far
let holdffe = far
let latch = 1
foreach node $storage
  set input = $inputs[$&latch]
  let x0 = v($node)[0,points-2]
  let x1 = v($node)[1,points-1]
  let crossing = ((x0 lt half)*(x1 ge half) + (x0 ge half)*(x1 lt half))*steady
  let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - crossing)
  let gap = closing_early[latch-1] - tcross
  let gap = gap - 1n*floor(gap/1n)
  let setupffe = min(setupffe, vecmin(gap*crossing + far*(1 - crossing)))
  let x0 = v($input)[0,points-2]
  let x1 = v($input)[1,points-1]
  let crossing = ((x0 lt half)*(x1 ge half) + (x0 ge half)*(x1 lt half))*steady
  let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - crossing)
  let gap = tcross - closing_late[latch-1]
  let gap = gap - 1n*floor(gap/1n)
  let holdffe = min(holdffe, vecmin(gap*crossing + far*(1 - crossing)))
  let latch = latch + 1
end

* CURSOR MUX INPUT WINDOWS
* An input must settle before its half of ck1g starts at the mux switches and stay until
* that half ends. The complement inputs eb and ob settle last, e and o change first.
set cursors = ( xcpre xcmain xcpost )
set even_taps = ( e_pre e_main e_post )
set odd_taps = ( o_pre o_main o_post )
let setupcur = far
let holdcur = far
let cursorrow = 1
foreach cursor $cursors
  let ckp_rise = phase_rise[9+2*cursorrow]
  let ckp_fall = phase_fall[9+2*cursorrow]
  let ckn_rise = phase_rise[10+2*cursorrow]
  let ckn_fall = phase_fall[10+2*cursorrow]
  set even_tap = $even_taps[$&cursorrow]
  set odd_tap = $odd_taps[$&cursorrow]
  let starts = vector(2)
  let ends = vector(2)
  let starts[0] = min(ckp_fall, ckn_rise)
  let starts[1] = min(ckp_rise, ckn_fall)
  let ends[0] = max(ckp_rise, ckn_fall)
  let ends[1] = max(ckp_fall, ckn_rise)
  set complements = ( {$cursor}.eb {$cursor}.ob )
  let tap = 0
  foreach node $complements $even_tap $odd_tap
    let x0 = v($node)[0,points-2]
    let x1 = v($node)[1,points-1]
    let crossing = ((x0 lt half)*(x1 ge half) + (x0 ge half)*(x1 lt half))*steady
    let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - crossing)
    let side = tap - 2*floor(tap/2)
    let gap = starts[side] - tcross
    let gap = gap - 1n*floor(gap/1n)
    let setupcur = min(setupcur, vecmin(gap*crossing + far*(1 - crossing)))
    let gap = tcross - ends[side]
    let gap = gap - 1n*floor(gap/1n)
    let holdcur = min(holdcur, vecmin(gap*crossing + far*(1 - crossing)))
    let tap = tap + 1
  end
  let cursorrow = cursorrow + 1
end

* CURSOR DELAY, DUTY AND DATA-DEPENDENT SPREAD
* Each output edge is timed from the ck1g pin edge that launched it.
let rise1g = phase_rise[2]
let fall1g = phase_fall[2]
let x0 = v(fwd)[0,points-2]
let x1 = v(fwd)[1,points-1]
let up = (x0 lt half)*(x1 ge half)*steady
let down = (x0 ge half)*(x1 lt half)*steady
let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - up - down)
let gap = tcross - fall1g
let gap = gap - 1n*floor(gap/1n)
let delay = mean(gap*up)/mean(up)
let duty = vector(5)
let edge_spread = 0
let outputrow = 0
foreach node fwd fwdb main pre post
  let x0 = v($node)[0,points-2]
  let x1 = v($node)[1,points-1]
  let up = (x0 lt half)*(x1 ge half)*steady
  let down = (x0 ge half)*(x1 lt half)*steady
  let crossing = up + down
  let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - crossing)
  let slot = tcross - fall1g - delay + 250p
  let slot = slot - 1n*floor(slot/1n)
  let after_fall = slot lt 500p
  let after_rise = 1 - after_fall
  let gap = tcross - fall1g
  let from_fall = gap - 1n*floor(gap/1n)
  let gap = tcross - rise1g
  let from_rise = gap - 1n*floor(gap/1n)
  let mean_fall = mean(from_fall*crossing*after_fall)/mean(crossing*after_fall)
  let mean_rise = mean(from_rise*crossing*after_rise)/mean(crossing*after_rise)
  let duty[outputrow] = 100*(mean_rise - mean_fall)/1n
  foreach class up down
    let mask = $class*after_fall
    let edge_spread = max(edge_spread, vecmax(from_fall*mask - far*(1 - mask)) - vecmin(from_fall*mask + far*(1 - mask)))
    let mask = $class*after_rise
    let edge_spread = max(edge_spread, vecmax(from_rise*mask - far*(1 - mask)) - vecmin(from_rise*mask + far*(1 - mask)))
  end
  let outputrow = outputrow + 1
end
let ck1g_duty_pct = 100*((fall1g - rise1g) - 1n*floor((fall1g - rise1g)/1n))/1n

* 20-80 % EDGES
* The window ends 0.39 ns into a ck1g half cycle, clear of every output edge at all corners.
let window = (tnext gt 8.39n)*(tnext lt 64.39n)
let low = 0.2*supply
let high = 0.8*supply
let rise_ps = 0
let fall_ps = 0
foreach node main mainb fwd fwdb
  let x0 = v($node)[0,points-2]
  let x1 = v($node)[1,points-1]
  let up_low = (x0 lt low)*(x1 ge low)*window
  let up_high = (x0 lt high)*(x1 ge high)*window
  let down_low = (x0 ge low)*(x1 lt low)*window
  let down_high = (x0 ge high)*(x1 lt high)*window
  let t_low = tnext - dt*(x1 - low)/(x1 - x0 + 1 - up_low - down_low)
  let t_high = tnext - dt*(x1 - high)/(x1 - x0 + 1 - up_high - down_high)
  let rise_ps = max(rise_ps, 1e12*(mean(t_high*up_high) - mean(t_low*up_low))/mean(up_low))
  let fall_ps = max(fall_ps, 1e12*(mean(t_low*down_low) - mean(t_high*down_high))/mean(down_low))
end

* BIT CHECK AT MID-UI
* Word 0 is taken at the first ck250 fall. Its d0 is shown on main in the UI that starts
* at the ck1g rise at 4 ns plus the cursor delay, pre one UI earlier, post one UI later.
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let t_first = 4n + rise1g + delay
let ser_errors = 0
let pre_errors = 0
let post_errors = 0
let bit = 0
while bit lt 128
  let index = floor((t_first + 250p + bit*500p - time[0])/dt + 0.5)
  let ser_errors = ser_errors + abs((v(main)[index] gt half) - bits[bit])
  if bit lt 128 - 1
    let pre_errors = pre_errors + abs((v(pre)[index] gt half) - bits[bit+1])
  end
  if bit gt 0
    let post_errors = post_errors + abs((v(post)[index] gt half) - bits[bit-1])
  end
  let bit = bit + 1
end
let bits_checked = 128

* POWER OVER FOURTEEN WORDS
let start = floor(8n/dt)
let stop = floor(64n/dt)
let ser_stages_power_mw = -1000*supply*mean(i(vser)[start,stop])
let cursor_power_mw = -1000*supply*mean(i(vcur)[start,stop])
let ser_power_mw = ser_stages_power_mw + cursor_power_mw

* FIGURES
let setup_slack_ns = 1e9*min(min(setup84, setup42), min(setupffe, setupcur))
let hold_slack_ns = 1e9*min(min(hold84, hold42), min(holdffe, holdcur))
let ser84_setup_ns = 1e9*setup84
let ser84_hold_ns = 1e9*hold84
let ser42_setup_ns = 1e9*setup42
let ser42_hold_ns = 1e9*hold42
let ffe_setup_ns = 1e9*setupffe
let ffe_hold_ns = 1e9*holdffe
let cursor_setup_ns = 1e9*setupcur
let cursor_hold_ns = 1e9*holdcur
let fwd_duty_error_pct = duty[0]
let fwdb_duty_error_pct = -duty[1]
let main_duty_error_pct = duty[2]
let duty_error_pct = max(max(abs(duty[0]), abs(duty[1])), max(abs(duty[2]), max(abs(duty[3]), abs(duty[4]))))
let edge_spread_ps = 1e12*edge_spread
let cursor_delay_ps = 1e12*delay
let latency_ns = 1e9*(t_first - phase_fall[0])
let latency_cycles = latency_ns
print ser_errors pre_errors post_errors bits_checked
print setup_slack_ns hold_slack_ns ser84_setup_ns ser84_hold_ns ser42_setup_ns ser42_hold_ns
print ffe_setup_ns ffe_hold_ns cursor_setup_ns cursor_hold_ns
print duty_error_pct fwd_duty_error_pct fwdb_duty_error_pct main_duty_error_pct ck1g_duty_pct edge_spread_ps
print rise_ps fall_ps cursor_delay_ps latency_ns latency_cycles
print ser_power_mw ser_stages_power_mw cursor_power_mw
.endc
.end
