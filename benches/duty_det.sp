duty_det: settled detector output against the duty of the clock-pattern cursor path, ripple and settling
* The supply node is vs, as in the level benches (note "Lane bring-up").
.include header.spice
.include cells.spice
.include zq_cal.sp

VS vs 0 {vdd}
Vbench vbench 0 {vdd}
Vseg vseg 0 {vdd}
Vterm term 0 {vdd/2}

* BENCH BUFFER
.subckt bench_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* PARKED SEGMENT LOAD
* The duty step runs before ZQ, so the legs hold the reset codes pu 32 and pd 32 (pun 011111),
* and training's calibrate mode parks every segment, the forwarded-clock ones too. The path then
* sees each seg_drv's select gates and data buffer, and the legs never switch.
.subckt segment_load cursor term vdd vss legs=16
xdrv cursor vss vss vss vss vss pg ng vdd vss seg_drv legs={legs}
xleg pg ng vss vdd vdd vdd vdd vdd vdd vss vss vss vss vss pad vdd vss sst_leg legs={legs}
rterm pad term {800/legs}
cpad pad vss {12.5e-15*legs}
.ends

* CK1G, WITH A SECOND CURSOR PATH ON THE PIN
vck sck 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
rck sck bck 50
xbck bck ck vbench 0 bench_buffer
xpin 0 0 ck vbench 0 0 0 0 pin pinb vbench 0 cursor_path

* TRIM CODE: 16, THEN 8 AT 70 NS, THEN 24 AT 140 NS
* Changes fall in the ck1g high half, away from the edges that carry the trim.
vdt4 dt4 0 pwl(0 {vdd} 70.2n {vdd} 70.25n 0 140.2n 0 140.25n {vdd})
vdt3 dt3 0 pwl(0 0 70.2n 0 70.25n {vdd})
vdt2 dt2 0 0
vdt1 dt1 0 0
vdt0 dt0 0 0

* CLOCK-PATTERN PATH ON THE PARKED FORWARDED-CLOCK SEGMENTS, ITS DETECTOR ON THE COMPARATOR
xpath vs 0 ck dt4 dt3 dt2 dt1 dt0 out outb vs 0 cursor_path
xl1 out term vseg 0 segment_load legs=16
xl2 outb term vseg 0 segment_load legs=16
xdet out outb vs det_p det_n vs 0 duty_det
Xzq zq 0 0 0 0 vs det_p det_n vs vs vs vs vs vs 0 0 0 0 0 0 high vs 0 zq_cal
Rzq vs zq 200

* The averages start at the middle, so the first window settles from the duty error alone.
.ic v(xdet.mid_p)={vdd/2} v(xdet.held_p)={vdd/2} v(xdet.mid_n)={vdd/2} v(xdet.held_n)={vdd/2}

.control
set num_threads=1
option klu
save vbench ck out outb det_p det_n xzq.inp xzq.inn
tran 2p 210n 0 10p
linearize

* CROSSING GRID
let supply = mean(v(vbench))
let half = supply/2
let points = length(time)
let dt = time[1] - time[0]
let tnext = time[1,points-1]
let detector = v(det_p) - v(det_n)
let chopped = v(xzq.inp) - v(xzq.inn)
let x0 = v(ck)[0,points-2]
let x1 = v(ck)[1,points-1]
let ckup = (x0 lt half)*(x1 ge half)
let ckdown = (x0 ge half)*(x1 lt half)
let ckcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - ckup - ckdown)
let ckphase = ckcross - 1n*floor(ckcross/1n)
let x0 = v(out)[0,points-2]
let x1 = v(out)[1,points-1]
let up = (x0 lt half)*(x1 ge half)
let down = (x0 ge half)*(x1 lt half)
let tcross = tnext - dt*(x1 - half)/(x1 - x0 + 1 - up - down)

* DUTY, DETECTOR AND RIPPLE AT EACH CODE
* The duty error of out is taken from its own crossings over the last 10 ns of each code: the time it
* is high in each period, as a share of the 1 ns period, less one half. That is what the detector
* averages, so ck1g's own duty error, which the cursor_path bench leaves out, is in both. The bench's
* ck1g duty error is printed beside them.
* The detector's level at each code comes from three means over one ck1g period, 30, 45 and 60 ns
* after the change: their ratio gives the slower pole and the settled level by extrapolation. At ss
* the pole is near 21 ns, and the mean of the last 10 ns was still moving by 11 mV. The ripple is the
* largest peak to peak within one period at the end of a code.
let outphase = tcross - 1n*floor(tcross/1n)
let duty = vector(3)
let level = vector(3)
let tau = vector(3)
let ripple = vector(3)
let window = 0
while window lt 3
  let change = 70n*window
  let stop = change + 70n - 0.32n
  let start = stop - 10n
  let inside = (tnext gt start)*(tnext lt stop)
  let rise_phase = mean(outphase*up*inside)/mean(up*inside)
  let fall_phase = mean(outphase*down*inside)/mean(down*inside)
  let high_time = fall_phase - rise_phase - 1n*floor((fall_phase - rise_phase)/1n)
  let duty[window] = 100*(high_time/1n - 0.5)
  let samples = vector(3)
  let k = 0
  while k lt 3
    let first = floor((change + 30n + 15n*k)/dt)
    let last = first + floor(1n/dt)
    let samples[k] = mean(detector[first,last])
    let k = k + 1
  end
  let ratio = (samples[2] - samples[1])/(samples[1] - samples[0])
  if (ratio le 0) or (ratio ge 1)
    echo "duty_det: the detector is not settling as one exponential at code change $&window (ratio $&ratio)"
    quit 1
  end
  let tau[window] = -15n/ln(ratio)
  let level[window] = samples[2] + (samples[2] - samples[1])*ratio/(1 - ratio)
  let last = floor(stop/dt)
  let first = last - floor(1n/dt)
  let ripple[window] = vecmax(detector[first,last]) - vecmin(detector[first,last])
  let window = window + 1
end
if (abs(duty[1] - duty[0]) lt 1) or (abs(duty[2] - duty[0]) lt 1)
  echo "duty_det: the trim code did not move the duty (codes 16, 8, 24: $&duty[0] $&duty[1] $&duty[2] %)"
  quit 1
end
let inside = (tnext gt 49.68n)*(tnext lt 69.68n)
let ck_rise = mean(ckphase*ckup*inside)/mean(ckup*inside)
let ck_fall = mean(ckphase*ckdown*inside)/mean(ckdown*inside)
let ck1g_duty_pct = 100*((ck_fall - ck_rise)/1n - 0.5)

* GAIN, OFFSET AND SETTLING
* det_offset is the detector output where out is high half the period, from the line through codes
* 8 and 24. The ideal averager gives twice vdd per unit of duty, 2*vdd/100 a percent.
let det_v_per_pct = (level[2] - level[1])/(duty[2] - duty[1])
let det_offset_mv = 1e3*(level[0] - det_v_per_pct*duty[0])
let det_gain_error_pct = 100*(det_v_per_pct/(2*supply/100) - 1)
let det_mv_per_pct = 1e3*det_v_per_pct
let det_ripple_mv = 1e3*vecmax(ripple)
let det_nonlinearity_mv = 1e3*(level[0] - level[1] - det_v_per_pct*(duty[0] - duty[1]))
let det_tau_ns = 1e9*tau[1]

* COMPARATOR INPUT AGAINST THE BUS
* The steering and chop switches pass the bus to the strongarm, which loads it only with its gates.
let first = floor(60n/dt)
let last = floor(69.68n/dt)
let bus_to_input_mv = 1e3*(mean(chopped[first,last]) - mean(detector[first,last]))

let duty16_pct = duty[0]
let duty8_pct = duty[1]
let duty24_pct = duty[2]
echo "duty16_pct = $&duty16_pct"
echo "duty8_pct = $&duty8_pct"
echo "duty24_pct = $&duty24_pct"
echo "ck1g_duty_pct = $&ck1g_duty_pct"
echo "det_mv_per_pct = $&det_mv_per_pct"
echo "det_gain_error_pct = $&det_gain_error_pct"
echo "det_offset_mv = $&det_offset_mv"
echo "det_nonlinearity_mv = $&det_nonlinearity_mv"
echo "det_ripple_mv = $&det_ripple_mv"
echo "det_tau_ns = $&det_tau_ns"
echo "bus_to_input_mv = $&bus_to_input_mv"
.endc
.end
