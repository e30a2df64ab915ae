StrongARM aperture and estimated input-referred noise

.param vcm=0.9 step=20m offset=0 vtail=0.1
.param period=1n vernier=2p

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

* INPUT STEP THAT SLIPS 2 PS A CYCLE AGAINST THE CLOCK
* Each cycle the step from offset-step to offset+step lands 2 ps later against the clock edge, starting
* 50 ps ahead of it, so the cycle where the decision flips gives one point of the cumulative aperture.
Vp srcp 0 PULSE({vcm+(offset-step)/2} {vcm+(offset+step)/2} {0.535n} 10p 10p {period/2} {period+vernier})
Vn srcn 0 PULSE({vcm-(offset-step)/2} {vcm-(offset+step)/2} {0.535n} 10p 10p {period/2} {period+vernier})
Rp srcp inp 25
Rn srcn inn 25

XSA inp inn clk outp outn vdd vss strongarm
XSR outn outp q qb vdd vss sr_latch

* LOAD ON THE LATCH OUTPUTS
XLP1 ql q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1 ql q 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP2 qbl qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 qbl qb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DEVICE TEMPERATURE IN KELVIN
Bkelvin kelvin 0 V = temper + 273.15

* REPLICA OF ONE INPUT DEVICE FOR ITS TRANSCONDUCTANCE
Vgate1 gate1 0 {vcm-0.5m}
Vgate2 gate2 0 {vcm+0.5m}
Vsource rsource 0 {vtail}
Vdrain1 rdrain1 0 1.3
Vdrain2 rdrain2 0 1.3
XR1 rdrain1 gate1 rsource 0 sky130_fd_pr__nfet_01v8 W=10 L=0.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XR2 rdrain2 gate2 rsource 0 sky130_fd_pr__nfet_01v8 W=10 L=0.4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
set num_threads=1
let level = vector(5)
compose level values 0.1 0.3 0.5 0.7 0.9
let point = vector(5)
let k = 0
while k lt 5
  let shift = 0.02*(2*level[k] - 1)
  set shift = $&shift
  alterparam offset = $shift
  reset
  tran 2p 112n
  let vv = v(vdd)
  let half = vv[0]/2
  let vin = v(inp) - v(inn)

  * FIRST DECISION AFTER THE STEP HAS PASSED THE APERTURE
  meas tran tflip when v(q)=$&half fall=1 from=3n
  let back = tflip - 1n
  meas tran tedge when v(clk)=$&half rise=1 from=$&back
  let early = tedge - 300p
  meas tran tstep when vin=$shift rise=1 from=$&early
  let point[k] = 1e12*(tstep - tedge) - 1
  if k eq 2
    let tsample = tedge + 1e-12*point[k]
    meas tran tailv find v(xsa.tail) at=$&tsample
    set tailv = $&tailv
  end
  let k = k + 1
end

* THE INPUT BEFORE POINT K CARRIES WEIGHT LEVEL K
let aperture_ps = point[4] - point[0]
let sample_point_ps = point[2]
print aperture_ps sample_point_ps
let spread = aperture_ps*1e-12/2.563
let weight = 1/(2*sqrt(pi)*spread)
set weight = $&weight

* NOISE FROM THE INPUT PAIR, GAMMA 1, GAUSSIAN WEIGHT OF THE MEASURED WIDTH
alterparam vtail = $tailv
reset
op
let gm = (i(vdrain1) - i(vdrain2))/1e-3
let gm_ms = 1e3*gm
let noise_mv = 1e3*sqrt(4*1.380649e-23*v(kelvin)*$weight/gm)
print gm_ms noise_mv
.endc
.end
