* tailored-write-phy forwarded clock: clk_fwd through the long channel to clk_rx and the samplers
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include clk_fwd.sp
.include dram_end.sp
.include long4.sp
.include stimulus.sp
.include codes.sp

* SUPPLIES
* The slice powers up over the first nanosecond, as in the lane, so the channel starts uncharged.
Vtx vtx 0 PWL(0 0 1n {vdd})
Vrx vrx 0 {vdd}
Vbench vbench 0 {vdd}

* FORWARDED CLOCK SOURCE AT PHASE CODE 0
* The clock trim (code 16) and the phase (code 0) are the logic's reset values, which the clock path
* has before the duty corrector and training set them. The phase moves every edge alike.
Vph ckph_src 0 PULSE(0 {vdd} 0 50p 50p 0.45n 1n)
Rph ckph_src ckph_in 50
Xbph ckph_in 0 0 vbench vbench ckph sky130_fd_sc_hd__clkbuf_8

* CLOCK PATH, TRIM CODE 16, ALL FOUR SEGMENTS ON MAIN (SELECT 1)
Xclock ckph vtx 0 0 0 0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0
+ 0 0 vtx 0 0 vtx 0 0 vtx 0 0 vtx 0 0 vtx 0 0 vtx 0 0 vtx 0 0 vtx
+ ckp_tx ckn_tx vtx 0 clk_fwd

* DQ AND AGGRESSOR DRIVERS, 50 OHM A SIDE, 60 PS EDGES
Rdqp dqp_src dqp_tx 50
Rdqn dqn_src dqn_tx 50
Ra1p agg1p_src a1p 50
Ra1n agg1n_src a1n 50
Ra2p agg2p_src a2p 50
Ra2n agg2n_src a2n 50
Xpaddqp dqp_tx vbench 0 io_pad
Xpaddqn dqn_tx vbench 0 io_pad
Xpad1p a1p vbench 0 io_pad
Xpad1n a1n vbench 0 io_pad
Xpad2p a2p vbench 0 io_pad
Xpad2n a2n vbench 0 io_pad

* CHANNEL: AGGRESSOR, DQ, AGGRESSOR, CLOCK
Xchannel a1p a1n dqp_tx dqn_tx a2p a2n ckp_tx ckn_tx a1p_far a1n_far dqp dqn a2p_far a2n_far ckp ckn chan_long4

* AGGRESSOR RECEIVERS
Xpadf1p a1p_far vbench 0 io_pad
Xpadf1n a1n_far vbench 0 io_pad
Xterm1 a1p_far a1n_far 0 rx_term
Xpadf2p a2p_far vbench 0 io_pad
Xpadf2n a2n_far vbench 0 io_pad
Xterm2 a2p_far a2n_far 0 rx_term

* DRAM END
Xdram dqp dqn ckp ckn q_even q_odd clk clkb vrx 0 dram_end

* The control section reads passes (1 or 2) from codes.sp. Keep every $& substitution in this file:
* in an included file ngspice takes $ as the start of a comment, also on control lines.

* TEMPERATURE PROBE
* A bare resistor with tc1 = 1e-3 a degree reads back the temperature that each pass really ran at.
Vprobe probe 0 1
Rprobe probe 0 1k tc1=1e-3

* The lane's solver settings (note "CPU of the transistor lane"). Keep minbreak equal to the maximum step.
.options klu bypass=1 abstol=1e-10 vntol=1e-5 minbreak=10p

.control
set num_threads=1
save clk ckp ckn vrx vtx vprobe#branch pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0
set cold = 0
repeat 2
  * COLD PASS AT THE RUN'S SUPPLY
  * reset restores the corner's .temp, so the temperature is set again after it. Each tran makes a
  * plot of its own, so a measure that failed cannot show the corner pass's value.
  if $cold eq 1
    if passes lt 2
      break
    end
    alterparam cold_pass=1
    reset
    option temp=-40
    echo "== cold pass"
  end
  tran 2p 20n 0 10p

  * CLK RISES AFTER SETTLING
  * The window starts half a period before the first rise after 9 ns and holds exactly ten periods,
  * so the clock's own jitter cannot move an edge across either end.
  let half = mean(v(vrx))/2
  let high = v(clk) gt half
  let last = length(high) - 1
  let before = length(high) - 2
  let rising = (high[1,$&last] - high[0,$&before]) gt 0.5
  let at = time[1,$&last]
  let late = mean(rising*(at ge 9n))*length(at)
  let clock_edges = 0
  if late ge 1
    meas tran first when v(clk)=$&half rise=1 from=9n
    let start = first - 0.5n
    let clock_edges = mean(rising*(at ge start)*(at lt start + 10n))*length(at)
  end
  print clock_edges

  * DUTY OVER EIGHT PERIODS
  if clock_edges eq 10
    let high_time = 0
    let k = 1
    while k le 8
      meas tran rise_at when v(clk)=$&half rise=$&k from=$&start
      meas tran fall_at when v(clk)=$&half fall=$&k from=$&first
      let high_time = high_time + fall_at - rise_at
      let k = k + 1
    end
    meas tran ninth when v(clk)=$&half rise=9 from=$&start
    let clock_duty_pct = 100*(high_time/(ninth - first) - 0.5)
    print clock_duty_pct
  end

  * CLOCK AT THE DRAM PADS
  let pad_cm = (v(ckp) + v(ckn))/2
  let pad_diff = v(ckp) - v(ckn)
  meas tran cm_v avg pad_cm from=9n to=19n
  meas tran diff_max_v max pad_diff from=9n to=19n
  meas tran diff_min_v min pad_diff from=9n to=19n
  let clock_pad_cm_mv = 1e3*cm_v
  let clock_pad_diff_max_mv = 1e3*diff_max_v
  let clock_pad_diff_min_mv = 1e3*diff_min_v
  print clock_pad_cm_mv clock_pad_diff_max_mv clock_pad_diff_min_mv

  * PAD CROSSING DUTY OVER EIGHT PERIODS
  * The duty of the pads' zero crossings is what the clock path delivers. clk_rx is AC-coupled and
  * slices about the pads' mean, so most of a DC part from the transmitter's duty error stays out of clk.
  meas tran pad_first when pad_diff=0 rise=1 from=9n
  let pad_start = pad_first - 0.5n
  let pad_high_time = 0
  let k = 1
  while k le 8
    meas tran pad_rise_at when pad_diff=0 rise=$&k from=$&pad_start
    meas tran pad_fall_at when pad_diff=0 fall=$&k from=$&pad_first
    let pad_high_time = pad_high_time + pad_fall_at - pad_rise_at
    let k = k + 1
  end
  meas tran pad_ninth when pad_diff=0 rise=9 from=$&pad_start
  let clock_pad_duty_pct = 100*(pad_high_time/(pad_ninth - pad_first) - 0.5)
  print clock_pad_duty_pct

  * CODES AND TEMPERATURE AS SIMULATED
  let rail = v(vtx)[length(time) - 1]
  let pu_bits = 32*v(pun5) + 16*v(pun4) + 8*v(pun3) + 4*v(pun2) + 2*v(pun1) + v(pun0)
  let pd_bits = 32*v(pd5) + 16*v(pd4) + 8*v(pd3) + 4*v(pd2) + 2*v(pd1) + v(pd0)
  let pu_applied = 63 - pu_bits[length(time) - 1]/rail
  let pd_applied = pd_bits[length(time) - 1]/rail
  let temp_c = 27 + 1e3*(1/(-1e3*mean(i(vprobe))) - 1)
  print pu_applied pd_applied temp_c
  set cold = 1
end
quit
.endc
.end
