* tailored-write-phy block run: duty of the clock-pattern cursor path and of clk_rx under one mismatch draw
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include codes.sp

* SUPPLIES
Vtx vtx 0 {vdd}
Vrx vrx 0 {vdd}
Vbench vbench 0 {vdd}
Vterm term 0 {vdd/2}

* SEGMENT PINS AS THE LANE HAS THEM
.subckt pin_group cursor sel2 sel1 sel0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 term vdd vss legs=16
xdrv cursor vss vss sel2 sel1 sel0 pg ng vdd vss seg_drv legs={legs}
xleg pg ng pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad vdd vss sst_leg legs={legs}
rterm pad term {800/legs}
cpad pad vss {12.5e-15*legs}
.ends

* CLOCK-PATTERN CURSOR PATH AT TRIM CODE 16
* ck1g with a buffer of its own, as the forwarded clock has in the lane; codes.sp puts the clock
* segments on ck_p and ck_n, and the path's detector loads them as in the duty block run.
Vph ckph_src 0 PULSE(0 {vdd} 0 50p 50p 0.45n 1n)
Rph ckph_src ckph_in 50
Xbph ckph_in 0 0 vbench vbench ckph sky130_fd_sc_hd__clkbuf_8
Xclock vtx 0 ckph vtx 0 0 0 0 ck_p ck_n vtx 0 cursor_path
Xdet_clock ck_p ck_n vtx det_cp det_cn vtx 0 duty_det
Cbus_cp det_cp 0 30f
Cbus_cn det_cn 0 30f

* CLOCK RECEIVER
* The source of the clock_duty_mismatch row: 0.3 V amplitude at 0.9 V common mode through 25 ohm a
* side, both samplers with their latches as its load.
Vrp rxp_src 0 SIN(0.9 0.15 1G 0 0 0)
Vrn rxn_src 0 SIN(0.9 -0.15 1G 0 0 0)
Rrp rxp_src rxp 25
Rrn rxn_src rxn 25
Xrx rxp rxn clk clkb vrx 0 clk_rx
Vdp dp 0 0.95
Vdn dn 0 0.85
Xeven dp dn clk even_p even_n vrx 0 strongarm
Xodd dp dn clkb odd_p odd_n vrx 0 strongarm
Xeven_sr even_n even_p even_q even_qb vrx 0 sr_latch
Xodd_sr odd_n odd_p odd_q odd_qb vrx 0 sr_latch

.ic v(xdet_clock.mid_p)={vdd/2} v(xdet_clock.held_p)={vdd/2} v(xdet_clock.mid_n)={vdd/2} v(xdet_clock.held_n)={vdd/2}

.options klu
.control
set num_threads=1
save ckph ck_p clk vtx
tran 1p 6n 0 5p
let half = mean(v(vtx))/2

* CURSOR PATH
* ck_p falls after a ck1g rise and rises after a fall, each well within one period. Duty error =
* delay of the fall after the rise less that of the rise after the fall, as in the duty block run,
* averaged over the two periods after 3 ns. Its slow drift after that is about 0.01 % a nanosecond at
* tt, the same for every sample, so the spread needs no longer run.
let tx_delays = vector(4)
let ph_rise = 0
let ph_fall = 0
let out_fall = 0
let out_rise = 0
let k = 1
while k le 2
  meas tran ph_rise when v(ckph)=$&half rise=$&k from=3n
  meas tran ph_fall when v(ckph)=$&half fall=$&k from=3n
  meas tran out_fall when v(ck_p)=$&half fall=1 from=$&ph_rise
  meas tran out_rise when v(ck_p)=$&half rise=1 from=$&ph_fall
  let tx_delays[2*k - 2] = out_fall - ph_rise
  let tx_delays[2*k - 1] = out_rise - ph_fall
  let k = k + 1
end
* A measure that finds nothing keeps its last value, so every delay must be fresh and under a period.
if (vecmin(tx_delays) le 0) or (vecmax(tx_delays) ge 1n) or (ph_rise le 3n) or (ph_fall le 3n)
  echo "duty mismatch run: the cursor path's edges were not found after 3 ns"
  quit 1
end
let tx_duty_pct = 100*(tx_delays[0] + tx_delays[2] - tx_delays[1] - tx_delays[3])/2/1n

* CLOCK RECEIVER
* Two periods of clk after 3 ns, as the clock_duty_mismatch row takes them after 9 ns. At tt the
* duty is settled to 0.1 ps from the second period on.
let rise1 = 0
let rise3 = 0
let fall1 = 0
let fall2 = 0
meas tran rise1 when v(clk)=$&half rise=1 from=3n
meas tran rise2 when v(clk)=$&half rise=2 from=3n
meas tran rise3 when v(clk)=$&half rise=3 from=3n
meas tran fall1 when v(clk)=$&half fall=1 from=$&rise1
meas tran fall2 when v(clk)=$&half fall=2 from=$&rise1
if (rise1 le 3n) or (rise3 le rise1) or (fall1 le rise1) or (fall2 le fall1) or (fall2 ge rise3)
  echo "duty mismatch run: clk did not toggle after 3 ns"
  quit 1
end
let high = (fall1 - rise1 + fall2 - rise2)/2
let rx_duty_pct = 100*(2*high/(rise3 - rise1) - 0.5)

echo "# duty errors under this run's mismatch, percent of the 1 ns period" > duty_sample.keys
echo "tx_duty_pct = $&tx_duty_pct" >> duty_sample.keys
echo "rx_duty_pct = $&rx_duty_pct" >> duty_sample.keys
quit
.endc
.end
