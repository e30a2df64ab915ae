cursor_path duty, edge timing, data-dependent spread, load and pin capacitance

vclk vdd_clk 0 {vdd}
vinv vdd_inv 0 {vdd}
vdat vdd_dat 0 {vdd}
vbench vbench 0 {vdd}
vseg vseg 0 {vdd}
vterm term 0 {vdd/2}

* BENCH BUFFER
.subckt bench_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* SEGMENT LOAD
* One seg_drv pin group of the lane: the segments of one side on one select code, folded into
* one seg_drv of that many legs as the lane folds them. Each drives its own sst_leg into
* 800/legs ohm at vdd/2 at the tt trim codes (pu 20, pd 21), so its gate nodes swing as in the lane.
.subckt segment_load cursor sel2 sel1 sel0 term vdd vss legs=16
xdrv cursor vss vss sel2 sel1 sel0 pg ng vdd vss seg_drv legs={legs}
xleg pg ng vdd vss vdd vss vdd vdd vss vdd vss vdd vss vdd pad vdd vss sst_leg legs={legs}
rterm pad term {800/legs}
cpad pad vss {12.5e-15*legs}
.ends

* CK1G
* A fourth cursor path on the same pin brings its load close to the lane's.
vck sck 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
rck sck bck 50
xbck bck ck vbench 0 bench_buffer
xpin 0 0 ck vbench 0 0 0 0 pin pinb vbench 0 cursor_path

* TRIM CODE OF THE CLOCK PATTERN
* Code 16 for every figure but the last, which takes the code nearest zero duty (TRIM SEARCH).
.param trim=16
vct4 ct4 0 {vdd*floor(trim/16)}
vct3 ct3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vct2 ct2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vct1 ct1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vct0 ct0 0 {vdd*(trim - 2*floor(trim/2))}

* PATTERNS
* xclock sends the forwarded-clock pattern and xinverse its complement. xdata gets
* bits that change 400 ps after the ck1g source edge, about where the ffe_retime taps
* change at ss.
ve e 0 pwl(0 {vdd} 3375p {vdd} 3425p 0 4375p 0 4425p {vdd} 5375p {vdd} 5425p 0 6375p 0 6425p {vdd} 10375p {vdd} 10425p 0 12375p 0 12425p {vdd} 13375p {vdd} 13425p 0 14375p 0 14425p {vdd} 15375p {vdd} 15425p 0 19375p 0 19425p {vdd})
vo o 0 pwl(0 0 1875p 0 1925p {vdd} 2875p {vdd} 2925p 0 5875p 0 5925p {vdd} 6875p {vdd} 6925p 0 8875p 0 8925p {vdd} 10875p {vdd} 10925p 0 11875p 0 11925p {vdd} 14875p {vdd} 14925p 0 15875p 0 15925p {vdd} 17875p {vdd} 17925p 0 18875p 0 18925p {vdd} 19875p {vdd} 19925p 0)
xclock vdd_clk 0 ck ct4 ct3 ct2 ct1 ct0 clk clkb vdd_clk 0 cursor_path
xinverse 0 vdd_inv ck vdd_inv 0 0 0 0 inv invb vdd_inv 0 cursor_path
xdata e o ck vdd_dat 0 0 0 0 out outb vdd_dat 0 cursor_path

* LOADS AS IN THE LANE
* The clock pattern and its complement feed the 16 legs of the forwarded-clock segments on
* select 1. xdata stands for the main cursor at the lane's taps (pre 0, post 4): 12 legs on
* select 1 take it through to their data buffer, and 4 legs on select 3 stop it at main_mux.
xl1 clk 0 0 vseg term vseg 0 segment_load legs=16
xl2 clkb 0 0 vseg term vseg 0 segment_load legs=16
xl3 inv 0 0 vseg term vseg 0 segment_load legs=16
xl4 invb 0 0 vseg term vseg 0 segment_load legs=16
xl5 out 0 0 vseg term vseg 0 segment_load legs=12
xl5p out 0 vseg vseg term vseg 0 segment_load legs=4
xl6 outb 0 0 vseg term vseg 0 segment_load legs=12
xl6p outb 0 vseg vseg term vseg 0 segment_load legs=4

* CAPACITANCE PROBES
vcl sload 0 pulse(0 {vdd} 30.25n 50p 50p 2n 4n)
vml sload load 0
xl7 load 0 0 vseg term vseg 0 segment_load legs=16
vce se 0 pulse(0 {vdd} 30.25n 50p 50p 2n 4n)
vme se ecap 0
vhi hi 0 {vdd}
xcape ecap 0 hi vbench 0 0 0 0 cape capeb vbench 0 cursor_path
vck2 sck2 0 pulse(0 {vdd} 30.25n 50p 50p 2n 4n)
vmk sck2 ckcap 0
xcapk 0 0 ckcap vbench 0 0 0 0 capk capkb vbench 0 cursor_path

.control
set num_threads=1
option klu
save v(vbench) i(vclk) i(vinv) i(vdat) i(vml) i(vme) i(vmk) ck clk clkb inv invb out outb
tran 1p 34n 0 5p
linearize

* CROSSING GRID
* Crossings are placed by linear interpolation on the 1 ps grid. The window leaves out the
* first 6 ns. Its ends sit 0.32 ns after a ck1g edge, in the widest gap between the output
* edges over the three corners and the crossed ones, so no 20-80 % edge straddles an end.
let supply = mean(v(vbench))
let half = supply/2
let points = length(time)
let dt = time[1] - time[0]
let tnext = time[1,points-1]
let far = 1
let steady = (tnext gt 6.32n)*(tnext lt 28.82n)
let x0 = v(ck)[0,points-2]
let x1 = v(ck)[1,points-1]
let up = (x0 lt half)*(x1 ge half)*steady
let down = (x0 ge half)*(x1 lt half)*steady
let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - up - down)
let phase = tcross - 1n*floor(tcross/1n)
let ck_rise = mean(phase*up)/mean(up)
let ck_fall = mean(phase*down)/mean(down)

* EDGE DELAYS
* clk rises after the ck1g fall and falls after the rise, inv the reverse, and clkb and
* invb are their complements.
let delays = vector(8)
let row = 0
foreach node clk inv clkb invb
  let x0 = v($node)[0,points-2]
  let x1 = v($node)[1,points-1]
  let up = (x0 lt half)*(x1 ge half)*steady
  let down = (x0 ge half)*(x1 lt half)*steady
  let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - up - down)
  let gap = tcross - ck_fall
  let from_fall = gap - 1n*floor(gap/1n)
  let gap = tcross - ck_rise
  let from_rise = gap - 1n*floor(gap/1n)
  let rising_after_fall = (row eq 0) + (row eq 6)
  let delays[row] = mean((from_fall*rising_after_fall + from_rise*(1 - rising_after_fall))*up)/mean(up)
  let delays[row+1] = mean((from_rise*rising_after_fall + from_fall*(1 - rising_after_fall))*down)/mean(down)
  let row = row + 2
end
let delay_ps = 1e12*mean(delays)
let edge_match_ps = 1e12*max(vecmax(delays) - mean(delays), mean(delays) - vecmin(delays))
let duty_untrimmed_pct = 100*(delays[1] - delays[0])/1n
let duty_error_b_pct = 100*(delays[5] - delays[4])/1n
let skew_ps = 1e12*(mean(delays[4,7]) - mean(delays[0,3]))

* DATA-DEPENDENT SPREAD
* Largest spread among xdata edges of one kind (rising or falling, after either ck1g edge).
let x0 = v(out)[0,points-2]
let x1 = v(out)[1,points-1]
let up = (x0 lt half)*(x1 ge half)*steady
let down = (x0 ge half)*(x1 lt half)*steady
let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - up - down)
let slot = tcross - ck_fall - mean(delays) + 250p
let slot = slot - 1n*floor(slot/1n)
let after_fall = slot lt 500p
let gap = tcross - ck_fall
let from_fall = gap - 1n*floor(gap/1n)
let gap = tcross - ck_rise
let from_rise = gap - 1n*floor(gap/1n)
let spread = 0
foreach class up down
  let mask = $class*after_fall
  let spread = max(spread, vecmax(from_fall*mask - far*(1 - mask)) - vecmin(from_fall*mask + far*(1 - mask)))
  let mask = $class*(1 - after_fall)
  let spread = max(spread, vecmax(from_rise*mask - far*(1 - mask)) - vecmin(from_rise*mask + far*(1 - mask)))
end
let ddj_ps = 1e12*spread

* 20-80 % EDGES OF THE CLOCK PATTERN
let low = 0.2*supply
let high = 0.8*supply
let x0 = v(clk)[0,points-2]
let x1 = v(clk)[1,points-1]
let up_low = (x0 lt low)*(x1 ge low)*steady
let up_high = (x0 lt high)*(x1 ge high)*steady
let down_low = (x0 ge low)*(x1 lt low)*steady
let down_high = (x0 ge high)*(x1 lt high)*steady
let t_low = tnext - dt*(x1 - low)/(x1 - x0 + 1 - up_low - down_low)
let t_high = tnext - dt*(x1 - high)/(x1 - x0 + 1 - up_high - down_high)
let rise_ps = 1e12*(mean(t_high*up_high) - mean(t_low*up_low))/mean(up_low)
let fall_ps = 1e12*(mean(t_low*down_low) - mean(t_high*down_high))/mean(down_low)

* POWER OVER 20 NS
let start = floor(8n/dt)
let stop = floor(28n/dt)
let clock_power_mw = -1000*supply*mean(i(vclk)[start,stop])
let data_power_mw = -1000*supply*mean(i(vdat)[start,stop])

* CHARGE PER RISING EDGE
let start = floor(30.2n/dt)
let stop = floor(31.2n/dt)
let load_cap_ff = 1e15*mean(i(vml)[start,stop])*(stop - start + 1)*dt/supply
let e_cap_ff = 1e15*mean(i(vme)[start,stop])*(stop - start + 1)*dt/supply
let ck_cap_ff = 1e15*mean(i(vmk)[start,stop])*(stop - start + 1)*dt/supply

print delay_ps edge_match_ps duty_untrimmed_pct duty_error_b_pct skew_ps ddj_ps
print rise_ps fall_ps clock_power_mw data_power_mw load_cap_ff e_cap_ff ck_cap_ff

* TRIM SEARCH
* Each run keeps its mismatch across alterparam and reset. The first try is the code that one
* step of 0.55 % a code predicts from the untrimmed duty, then the search walks one code at a time
* towards zero until the duty changes sign, at most four runs of 7 ns. The duty of clk is taken over
* 4.32 to 6.82 ns, with the same crossing rules as above.
set untrimmed = "$&duty_untrimmed_pct"
let first_code = 16 - floor(duty_untrimmed_pct/0.55 + 0.5)
let first_code = max(0, min(31, first_code))
set code = "$&first_code"
set best_code = 16
set best_duty = "$&duty_untrimmed_pct"
set last_duty = "none"
set direction = 0
set searching = 1
foreach run 1 2 3 4
if $searching > 0
  alterparam trim = $code
  reset
  tran 1p 7n 0 5p
  linearize
  let half = mean(v(vbench))/2
  let points = length(time)
  let dt = time[1] - time[0]
  let tnext = time[1,points-1]
  let inside = (tnext gt 4.32n)*(tnext lt 6.82n)
  let x0 = v(ck)[0,points-2]
  let x1 = v(ck)[1,points-1]
  let up = (x0 lt half)*(x1 ge half)*inside
  let down = (x0 ge half)*(x1 lt half)*inside
  let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - up - down)
  let phase = tcross - 1n*floor(tcross/1n)
  let ck_rise = mean(phase*up)/mean(up)
  let ck_fall = mean(phase*down)/mean(down)
  let x0 = v(clk)[0,points-2]
  let x1 = v(clk)[1,points-1]
  let up = (x0 lt half)*(x1 ge half)*inside
  let down = (x0 ge half)*(x1 lt half)*inside
  if (mean(up) le 0) or (mean(down) le 0)
    echo "cursor: clk did not toggle at trim code $code"
    quit 1
  end
  let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - up - down)
  let gap = tcross - ck_fall
  let from_fall = gap - 1n*floor(gap/1n)
  let gap = tcross - ck_rise
  let from_rise = gap - 1n*floor(gap/1n)
  let trimmed = 100*(mean(from_rise*down)/mean(down) - mean(from_fall*up)/mean(up))/1n
  if abs(trimmed) lt abs($best_duty)
    set best_code = $code
    set best_duty = "$&trimmed"
  end
  if $direction = 0
    let direction = 1 - 2*(trimmed gt 0)
  else
    let direction = $direction
    if (trimmed gt 0) ne ($last_duty gt 0)
      let direction = 0
      set searching = 0
    end
  end
  let next_code = $code + direction
  if (next_code lt 0) or (next_code gt 31)
    set searching = 0
  end
  set direction = "$&direction"
  set code = "$&next_code"
  set last_duty = "$&trimmed"
end
end
let trim_code = $best_code
let duty_error_pct = $best_duty
let duty_untrimmed_pct = $untrimmed
print duty_error_pct trim_code
.endc
.end
