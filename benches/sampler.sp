Sampler offset search on one strongarm

.param vcm=0.9 start=-64m rate=2m
.param period=1n

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK THROUGH A BENCH BUFFER
Vclk clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rclk clksrc clkin 50
XBP1 clkb1 clkin vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN1 clkb1 clkin 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 clk clkb1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN2 clk clkb1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT RAMP, 25 OHM PER SIDE
Vp srcp 0 PWL(0 {vcm+start/2} 200n {vcm+(start+rate*200)/2})
Vn srcn 0 PWL(0 {vcm-start/2} 200n {vcm-(start+rate*200)/2})
Rp srcp inp 25
Rn srcn inn 25

XSA inp inn clk outp outn vdd vss strongarm
XSR outn outp q qb vdd vss sr_latch

* LOAD ON THE LATCH OUTPUTS
XLP1 ql q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1 ql q 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP2 qbl qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 qbl qb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1

* A run keeps its mismatch sample across reset, so the three ramps see the same devices.
* Offset is the mean of the rising and falling crossings, which takes out the SR latch hysteresis.

* COARSE, RISING
tran 5p 68n
let vv = v(vdd)
let half = vv[0]/2
set half = $&half
meas tran tcoarse when v(q)=$half rise=1 from=2.4n
let fstart = -64e-3 + 2e-3*(floor((tcoarse - 0.5e-9)/1e-9) + 0.5) - 6e-3
set fstart = $&fstart

* FINE, RISING
alterparam start = $fstart
alterparam rate = 0.2m
reset
tran 5p 64n
meas tran tup when v(q)=$half rise=1 from=2.4n
let up_mv = 1000*($fstart + 0.2e-3*(floor((tup - 0.5e-9)/1e-9) + 0.5) - 0.1e-3)
set up_mv = $&up_mv

* FINE, FALLING
let rstart = $fstart + 12e-3
set rstart = $&rstart
alterparam start = $rstart
alterparam rate = -0.2m
reset
tran 5p 64n
meas tran tdown when v(q)=$half fall=1 from=2.4n
let down_mv = 1000*($rstart - 0.2e-3*(floor((tdown - 0.5e-9)/1e-9) + 0.5) + 0.1e-3)
let offset_mv = floor(50*($up_mv + down_mv) + 0.5)/100
let hysteresis_mv = floor(100*($up_mv - down_mv) + 0.5)/100
print offset_mv hysteresis_mv
.endc
.end
