Levels: the unfolded tx_slice and clk_fwd against the folded groups that the lane runs
* The lane runs segments that share a select code as one segment of N legs (benches/lane.sh). This
* deck drives both forms from the same sources with a select mix that uses all four codes, and
* prints how far their pads part. The supply node is vs: a top-level node named vdd beside the
* header's .param vdd misbehaved in a long instance line (note "Lane bring-up").
.include header.spice
.include cells.spice
.include tx_slice.sp
.include clk_fwd.sp

VS vs 0 {vdd}

* SOURCES: ONE WORD HELD, SO THE CURSORS REPEAT 11010010 AT 2 Gb/s
V250 ck250 0 PULSE(0 {vdd} 0.05n 50p 50p 1.95n 4n)
V500 ck500 0 PULSE(0 {vdd} 0.05n 50p 50p 0.95n 2n)
V1g ck1g 0 PULSE(0 {vdd} 0.1n 50p 50p 0.45n 1n)
Vph ckph 0 PULSE(0 {vdd} 0.3n 50p 50p 0.45n 1n)
Vd0 d0 0 {vdd}
Vd1 d1 0 {vdd}
Vd2 d2 0 0
Vd3 d3 0 {vdd}
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 {vdd}
Vd7 d7 0 0

* UNFOLDED: 2 PRE, 3 POST AND 11 MAIN SEGMENTS; CLOCK 3 MAIN AND 1 PARKED
Xtx d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g vs 0 0 0 0
+ vs 0 vs 0 vs vs 0 vs 0 vs 0 vs
+ 0 vs 0 0 vs 0
+ 0 vs 0 0 vs 0
+ 0 vs vs 0 vs vs
+ 0 vs vs 0 vs vs
+ 0 vs vs 0 vs vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ 0 0 vs 0 0 vs
+ up un vs 0 tx_slice
Xck ckph vs 0 0 0 0
+ vs 0 vs 0 vs vs 0 vs 0 vs 0 vs
+ 0 0 vs 0 0 vs 0 0 vs 0 0 vs 0 0 vs 0 0 vs 0 0 0 0 0 0
+ ucp ucn vs 0 clk_fwd

* FOLDED, AS THE LANE RUNS THEM
Xfront d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g vs 0 0 0 0 mp rp pp mn rn pn vs 0 tx_front
Xg_pre mp rp pp mn rn pn 0 vs 0 0 vs 0
+ vs 0 vs 0 vs vs 0 vs 0 vs 0 vs fp fn vs 0 tx_segment legs=2
Xg_post mp rp pp mn rn pn 0 vs vs 0 vs vs
+ vs 0 vs 0 vs vs 0 vs 0 vs 0 vs fp fn vs 0 tx_segment legs=3
Xg_main mp rp pp mn rn pn 0 0 vs 0 0 vs
+ vs 0 vs 0 vs vs 0 vs 0 vs 0 vs fp fn vs 0 tx_segment legs=11
Xpadp fp vs 0 io_pad
Xpadn fn vs 0 io_pad
Xck_pattern vs 0 ckph vs 0 0 0 0 cp cn vs 0 cursor_path
Xck_main cp cn 0 0 vs 0 0 vs
+ vs 0 vs 0 vs vs 0 vs 0 vs 0 vs fcp fcn vs 0 clk_segment legs=12
Xck_park cp cn 0 0 0 0 0 0
+ vs 0 vs 0 vs vs 0 vs 0 vs 0 vs fcp fcn vs 0 clk_segment legs=4
Xck_padp fcp vs 0 io_pad
Xck_padn fcn vs 0 io_pad

* LOADS: 50 OHM A PAD TO GROUND
Rup up 0 50
Run un 0 50
Rucp ucp 0 50
Rucn ucn 0 50
Rfp fp 0 50
Rfn fn 0 50
Rfcp fcp 0 50
Rfcn fcn 0 50

.options klu
.tran 2p 14n 0 10p

.control
set num_threads=1
run
let ud = v(up) - v(un)
let fd = v(fp) - v(fn)
let uc = v(ucp) - v(ucn)
let fc = v(fcp) - v(fcn)
let dd = abs(ud - fd)
let dc = abs(uc - fc)
meas tran data_diff avg dd from=8n to=14n
meas tran clock_diff avg dc from=8n to=14n
meas tran data_swing pp ud from=8n to=14n
meas tran clock_swing pp uc from=8n to=14n
let data_diff_mv = data_diff * 1000
let clock_diff_mv = clock_diff * 1000
let data_swing_mv = data_swing * 1000
let clock_swing_mv = clock_swing * 1000
echo "data_diff_mv = $&data_diff_mv"
echo "clock_diff_mv = $&clock_diff_mv"
echo "data_swing_mv = $&data_swing_mv"
echo "clock_swing_mv = $&clock_swing_mv"
quit
.endc
.end
