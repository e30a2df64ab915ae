* tailored-write-phy block run: duty of the main and clock-pattern cursor paths at every trim code, and the detector
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include codes.sp

* SUPPLIES
Vtx vtx 0 {vdd}
Vbench vbench 0 {vdd}
Vterm term 0 {vdd/2}

* CK1G THROUGH 50 OHM AND A KIT BUFFER
V1g ck1g_src 0 PULSE(0 {vdd} 0 50p 50p 0.45n 1n)
R1g ck1g_src ck1g_in 50
Xb1g ck1g_in 0 0 vbench vbench ck1g sky130_fd_sc_hd__clkbuf_8
Cck1g ck1g 0 22f   $ the lane's pre and post cursor paths (7.4 fF each) and ffe_retime (about 7 fF)

* The clock-pattern path has a buffer of its own, as the forwarded clock has in the lane.
Rph ck1g_src ckph_in 50
Xbph ckph_in 0 0 vbench vbench ckph sky130_fd_sc_hd__clkbuf_8

* TRIM CODES
* Both paths take every code for 1.5 ns from 7.25 ns, in the order 0, 31, 1, 30 ... 15, 16, so the
* detector's average stays near that of code 16. Codes change 0.25 ns after a ck1g edge, when the
* trimmed nodes have switched and the next edge is 0.25 ns away. Codes 0 and 31 run once ahead of
* the table: a unit switched onto its node for the first time shares the charge it floated with,
* and the first code 31 read 1.5 % where its neighbours were 0.5 % apart. The main path then holds
* 16 to 75.25 ns and 24 after it, for the detector's settled output and its settling.
.param slot=1.5n first=7.25n hold=75.25n
.func parity(k) {k - 2*floor(k/2)}
.func order(k) {parity(k)*(31 - floor(k/2)) + (1 - parity(k))*floor(k/2)}
.func stair(t) {t < 4.25n ? 16 : (t < 5.75n ? 0 : (t < first ? 31 : order(min(max(floor((t - first)/slot), 0), 31))))}
.func bit(c, n) {floor((c + 0.25)/pow(2, n)) - 2*floor((c + 0.25)/pow(2, n + 1))}
Bstair stair 0 v = {stair(time)}
Bmain main_code 0 v = {time < hold ? v(stair) : 24}
Bm4 m4 0 v = {vdd*bit(v(main_code), 4)}
Bm3 m3 0 v = {vdd*bit(v(main_code), 3)}
Bm2 m2 0 v = {vdd*bit(v(main_code), 2)}
Bm1 m1 0 v = {vdd*bit(v(main_code), 1)}
Bm0 m0 0 v = {vdd*bit(v(main_code), 0)}
Bc4 c4 0 v = {vdd*bit(v(stair), 4)}
Bc3 c3 0 v = {vdd*bit(v(stair), 3)}
Bc2 c2 0 v = {vdd*bit(v(stair), 2)}
Bc1 c1 0 v = {vdd*bit(v(stair), 1)}
Bc0 c0 0 v = {vdd*bit(v(stair), 0)}
Rm4 m4 dm4 1k
Rm3 m3 dm3 1k
Rm2 m2 dm2 1k
Rm1 m1 dm1 1k
Rm0 m0 dm0 1k
Rc4 c4 dc4 1k
Rc3 c3 dc3 1k
Rc2 c2 dc2 1k
Rc1 c1 dc1 1k
Rc0 c0 dc0 1k

* SEGMENT PINS AS THE LANE HAS THEM
* One seg_drv of 16 legs a side with its sst_leg at the run's trim codes into 50 ohm at vdd/2. During
* the duty step the data segments are parked; the forwarded-clock segments send the main cursor.
* codes.sp places the four groups: the detector reads the mean of out and outb, which the late charge
* of the legs' gates shapes, and with the legs at codes 8 and 1 instead of 20 and 21 the detector's
* offset at tt moved from -6 to -75 mV.
.subckt pin_group cursor sel2 sel1 sel0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 term vdd vss legs=16
xdrv cursor vss vss sel2 sel1 sel0 pg ng vdd vss seg_drv legs={legs}
xleg pg ng pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad vdd vss sst_leg legs={legs}
rterm pad term {800/legs}
cpad pad vss {12.5e-15*legs}
.ends

* MAIN CURSOR PATH, CLOCK PATTERN FROM D = 8'H55, SEGMENTS PARKED, DETECTOR ON THE BUS
Xmain vtx 0 ck1g dm4 dm3 dm2 dm1 dm0 main_p main_n vtx 0 cursor_path
Xdet main_p main_n vtx det_p det_n vtx 0 duty_det
Cbus_p det_p 0 30f
Cbus_n det_n 0 30f

* CLOCK-PATTERN CURSOR PATH ON THE FORWARDED-CLOCK SEGMENTS, WITH ITS OWN DETECTOR
* Its outputs drive live segments, so their edges and the detector's offset differ from the main
* path's; the detector sits off the bus, as a lane's does while another path is read.
Xclock vtx 0 ckph dc4 dc3 dc2 dc1 dc0 ck_p ck_n vtx 0 cursor_path
Xdet_clock ck_p ck_n vtx det_cp det_cn vtx 0 duty_det
Cbus_cp det_cp 0 30f
Cbus_cn det_cn 0 30f

* The averages start at the middle, as after the detector has run for a while.
.ic v(xdet.mid_p)={vdd/2} v(xdet.held_p)={vdd/2} v(xdet.mid_n)={vdd/2} v(xdet.held_n)={vdd/2}
.ic v(xdet_clock.mid_p)={vdd/2} v(xdet_clock.held_p)={vdd/2} v(xdet_clock.mid_n)={vdd/2} v(xdet_clock.held_n)={vdd/2}

.options klu
.control
set num_threads=1
save ck1g ckph main_p ck_p det_p det_n det_cp det_cn vtx
tran 2p 94.3n 0 20p
let half = mean(v(vtx))/2

* DUTY AT EACH CODE
* For code c in slot k the second and third ck1g crossings after the slot's start, one of each sense,
* and the output crossing of the matching sense after each give the delays. The first edge after a
* change is left out, because the units just switched on share the charge they floated with; read
* there, the table's step from 16 to 24 came out 12 % short of the detector's. An output falls after a ck1g rise
* and rises after a fall, and at slow codes it does so more than half a period later. Duty error =
* delay of the fall after the ck1g rise less that of the rise after the ck1g fall, as in the
* cursor_path bench.
let main_duty = vector(32)
let clock_duty = vector(32)
let slot_index = 0
while slot_index lt 32
  let parity = slot_index - 2*floor(slot_index/2)
  let code = parity*(31 - floor(slot_index/2)) + (1 - parity)*floor(slot_index/2)
  let start = 7.25n + 1.5n*slot_index
  let ck_a = 0
  let ck_b = 0
  let main_a = 0
  let main_b = 0
  let clock_a = 0
  let clock_b = 0
  meas tran ck_a when v(ck1g)=$&half cross=2 td=$&start
  meas tran ck_b when v(ck1g)=$&half cross=3 td=$&start
  meas tran ck_at find v(ck1g) at=$&start
  meas tran ph_a when v(ckph)=$&half cross=2 td=$&start
  meas tran ph_b when v(ckph)=$&half cross=3 td=$&start
  if ck_at lt half
    meas tran main_a when v(main_p)=$&half rise=1 td=$&ck_a
    meas tran main_b when v(main_p)=$&half fall=1 td=$&ck_b
    meas tran clock_a when v(ck_p)=$&half rise=1 td=$&ph_a
    meas tran clock_b when v(ck_p)=$&half fall=1 td=$&ph_b
    let main_duty[code] = 100*((main_b - ck_b) - (main_a - ck_a))/1n
    let clock_duty[code] = 100*((clock_b - ph_b) - (clock_a - ph_a))/1n
  else
    meas tran main_a when v(main_p)=$&half fall=1 td=$&ck_a
    meas tran main_b when v(main_p)=$&half rise=1 td=$&ck_b
    meas tran clock_a when v(ck_p)=$&half fall=1 td=$&ph_a
    meas tran clock_b when v(ck_p)=$&half rise=1 td=$&ph_b
    let main_duty[code] = 100*((main_a - ck_a) - (main_b - ck_b))/1n
    let clock_duty[code] = 100*((clock_a - ph_a) - (clock_b - ph_b))/1n
  end
  * A measure that finds nothing keeps the value set above, so every crossing must lie in the slot.
  let earliest = min(min(ck_a, ck_b), min(min(main_a, main_b), min(clock_a, clock_b)))
  let latest = max(max(ck_a, ck_b), max(max(main_a, main_b), max(clock_a, clock_b)))
  if (earliest le start) or (latest gt start + 3n)
    echo "duty block run: a crossing of code $&code was not found in its slot from $&start s"
    quit 1
  end
  let slot_index = slot_index + 1
end

* DETECTOR
* 10, 14 and 18 ns after the table ends, and again after the step to 24, three means over one ck1g
* period give the slower pole and, by extrapolation, the settled output at codes 16 and 24. By 10 ns
* the faster pole, near 2 ns, has gone.
let diff = v(det_p) - v(det_n)
let levels = vector(2)
let taus = vector(2)
let part = 0
foreach begin 65.25n 85.25n
  let first = $begin
  let first_end = first + 1n
  let second = first + 4n
  let second_end = second + 1n
  let third = first + 8n
  let third_end = third + 1n
  meas tran sample1 avg diff from=$&first to=$&first_end
  meas tran sample2 avg diff from=$&second to=$&second_end
  meas tran sample3 avg diff from=$&third to=$&third_end
  let ratio = (sample3 - sample2)/(sample2 - sample1)
  if (ratio le 0) or (ratio ge 1)
    echo "duty block run: the detector is not settling as one exponential after $begin s (ratio $&ratio)"
    quit 1
  end
  let taus[part] = -4n/ln(ratio)
  let levels[part] = sample3 + (sample3 - sample2)*ratio/(1 - ratio)
  let part = part + 1
end
let level16 = levels[0]
let level24 = levels[1]
let det_tau_s = taus[1]
let det_v_per_pct = (level24 - level16)/(main_duty[24] - main_duty[16])
let det_offset_v = level16 - det_v_per_pct*main_duty[16]

* The clock path holds code 16 from the table's end, so its detector has settled for 30 ns by the
* same three means after 85.25 ns; its gain is taken to be the main path's.
let clock_diff = v(det_cp) - v(det_cn)
meas tran sample1 avg clock_diff from=85.25n to=86.25n
meas tran sample2 avg clock_diff from=89.25n to=90.25n
meas tran sample3 avg clock_diff from=93.25n to=94.25n
let ratio = (sample3 - sample2)/(sample2 - sample1)
if abs(sample3 - sample2) lt 1e-4
  let clock_level16 = sample3
else
  if (ratio le 0) or (ratio ge 1)
    echo "duty block run: the clock path's detector is not settling after 85.25 ns (ratio $&ratio)"
    quit 1
  end
  let clock_level16 = sample3 + (sample3 - sample2)*ratio/(1 - ratio)
end
let det_offset_clock_v = clock_level16 - det_v_per_pct*clock_duty[16]

* TABLE AND KEYS
echo "# duty error of out at each trim code, percent of the period, at this corner" > duty.txt
echo "code main_duty_pct clock_duty_pct" >> duty.txt
let code = 0
while code lt 32
  let main_value = main_duty[code]
  let clock_value = clock_duty[code]
  echo "$&code $&main_value $&clock_value" >> duty.txt
  let code = code + 1
end
echo "# detectors of the main and clock-pattern cursor paths" > duty.keys
echo "det_v_per_pct = $&det_v_per_pct" >> duty.keys
echo "det_offset_v = $&det_offset_v" >> duty.keys
echo "det_offset_clock_v = $&det_offset_clock_v" >> duty.keys
echo "det_tau_s = $&det_tau_s" >> duty.keys
quit
.endc
.end
