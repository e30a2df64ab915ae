cursor_path alone: clock-pattern duty on its segment load at trim code 16

vdd vdd 0 {vdd}
vterm term 0 {vdd/2}

* BENCH BUFFER
.subckt bench_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* SEGMENT LOAD
* The forwarded-clock segments on select 1, folded into one seg_drv and one sst_leg of 16 legs at
* the tt trim codes (pu 20, pd 21), as the cursor bench loads its clock pattern. Their schematics
* are included here, because this configuration lists cursor_path alone.
.include $ROOT/cells/seg_drv.sp
.include $ROOT/cells/sst_leg.sp
.subckt segment_load cursor term vdd vss legs=16
xdrv cursor vss vss vss vss vdd pg ng vdd vss seg_drv legs={legs}
xleg pg ng vdd vss vdd vss vdd vdd vss vdd vss vdd vss vdd pad vdd vss sst_leg legs={legs}
rterm pad term {800/legs}
cpad pad vss {12.5e-15*legs}
.ends

* CK1G
* ck1g feeds four cursor paths in the lane, so three more hang on the pin with their data held.
vck sck 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
rck sck bck 50
xbck bck ck vdd 0 bench_buffer
xpin1 0 0 ck vdd 0 0 0 0 pin1 pinb1 vdd 0 cursor_path
xpin2 0 0 ck vdd 0 0 0 0 pin2 pinb2 vdd 0 cursor_path
xpin3 0 0 ck vdd 0 0 0 0 pin3 pinb3 vdd 0 cursor_path

* PATH UNDER TEST
xdut vdd 0 ck vdd 0 0 0 0 out outb vdd 0 cursor_path
xload out term vdd 0 segment_load legs=16
xloadb outb term vdd 0 segment_load legs=16

.control
set num_threads=1
tran 1p 7n 0 5p

* EDGE DELAYS OVER FOUR PERIODS
* out rises after each ck1g fall and falls after each rise, outb the reverse. Every measure is
* cleared first, so a crossing that is not found stops the run instead of keeping the previous
* period's value.
let half = v(vdd)[0]/2
let rise_sum = 0
let fall_sum = 0
let rise_b_sum = 0
let fall_b_sum = 0
let ck_fall = 0
let ck_rise = 0
let out_rise = 0
let out_fall = 0
let outb_rise = 0
let outb_fall = 0
let period = 0
while period lt 4
  let start = 2n + period*1n
  unlet ck_fall ck_rise out_rise out_fall outb_rise outb_fall
  meas tran ck_fall when v(ck)=$&half fall=1 td=$&start
  let after = ck_fall
  meas tran out_rise when v(out)=$&half rise=1 td=$&after
  meas tran outb_fall when v(outb)=$&half fall=1 td=$&after
  meas tran ck_rise when v(ck)=$&half rise=1 td=$&after
  let after = ck_rise
  meas tran out_fall when v(out)=$&half fall=1 td=$&after
  meas tran outb_rise when v(outb)=$&half rise=1 td=$&after
  let rise_sum = rise_sum + out_rise - ck_fall
  let fall_sum = fall_sum + out_fall - ck_rise
  let rise_b_sum = rise_b_sum + outb_rise - ck_rise
  let fall_b_sum = fall_b_sum + outb_fall - ck_fall
  let period = period + 1
end

* FIGURES
* skew_ps is the rise of outb less the fall of out after the same ck1g rise.
let duty_error_pct = 100*(fall_sum - rise_sum)/4/1n
let duty_error_b_pct = 100*(fall_b_sum - rise_b_sum)/4/1n
let delay_ps = 1e12*(rise_sum + fall_sum)/8
let skew_ps = 1e12*(rise_b_sum - fall_sum)/4
print duty_error_pct duty_error_b_pct delay_ps skew_ps
.endc
.end
