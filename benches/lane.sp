* tailored-write-phy lane: PRBS7 at 2 Gb/s through the long channel, both aggressors switching
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include tx_slice.sp
.include clk_fwd.sp
.include dram_end.sp
.include long4.sp
.include stimulus.sp
.include codes.sp

* SUPPLIES
* The slice's own rails carry every current that energy_pj_per_bit counts. The slice powers up over
* the first nanosecond, so the operating point holds no latch state and the channel's slow
* dielectric branches start uncharged; from a latched operating point they decay over about 35 ns
* and bias the eye by tens of millivolts (note "Lane bring-up").
Vtx vtx 0 PWL(0 0 1n {vdd})
Vrx vrx 0 {vdd}
Vbench vbench 0 {vdd}

* BENCH CLOCKS THROUGH 50 OHM AND KIT BUFFERS
V250 ck250_src 0 PULSE(0 {vdd} 0 50p 50p 1.95n 4n)
R250 ck250_src ck250_in 50
Xb250 ck250_in 0 0 vbench vbench ck250 sky130_fd_sc_hd__clkbuf_8
V500 ck500_src 0 PULSE(0 {vdd} 0 50p 50p 0.95n 2n)
R500 ck500_src ck500_in 50
Xb500 ck500_in 0 0 vbench vbench ck500 sky130_fd_sc_hd__clkbuf_8
V1g ck1g_src 0 PULSE(0 {vdd} 0 50p 50p 0.45n 1n)
R1g ck1g_src ck1g_in 50
Xb1g ck1g_in 0 0 vbench vbench ck1g sky130_fd_sc_hd__clkbuf_8

* FORWARDED CLOCK SOURCE, PHASE SET BY CODE
Vph ckph_src 0 PULSE(0 {vdd} {phase_delay} 50p 50p 0.45n 1n)
Rph ckph_src ckph_in 50
Xbph ckph_in 0 0 vbench vbench ckph sky130_fd_sc_hd__clkbuf_8

* WORD BITS THROUGH 50 OHM AND KIT BUFFERS
Rd0 d0_src d0_in 50
Xbd0 d0_in 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_4
Rd1 d1_src d1_in 50
Xbd1 d1_in 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_4
Rd2 d2_src d2_in 50
Xbd2 d2_in 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_4
Rd3 d3_src d3_in 50
Xbd3 d3_in 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_4
Rd4 d4_src d4_in 50
Xbd4 d4_in 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_4
Rd5 d5_src d5_in 50
Xbd5 d5_in 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_4
Rd6 d6_src d6_in 50
Xbd6 d6_in 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_4
Rd7 d7_src d7_in 50
Xbd7 d7_in 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_4

* AGGRESSOR DRIVERS, 50 OHM A SIDE, 60 PS EDGES
* The aggressor pads sit on the bench supply, so their diode current stays out of energy_pj_per_bit.
Ra1p agg1p_src a1p 50
Ra1n agg1n_src a1n 50
Ra2p agg2p_src a2p 50
Ra2n agg2n_src a2n 50
Xpad1p a1p vbench 0 io_pad
Xpad1n a1n vbench 0 io_pad
Xpad2p a2p vbench 0 io_pad
Xpad2n a2n vbench 0 io_pad

* CHANNEL: AGGRESSOR, DQ, AGGRESSOR, CLOCK
Xchannel a1p a1n txp txn a2p a2n ckp_tx ckn_tx a1p_far a1n_far dqp dqn a2p_far a2n_far ckp ckn chan_long4

* AGGRESSOR RECEIVERS
Xpadf1p a1p_far vbench 0 io_pad
Xpadf1n a1n_far vbench 0 io_pad
Xterm1 a1p_far a1n_far 0 rx_term
Xpadf2p a2p_far vbench 0 io_pad
Xpadf2n a2n_far vbench 0 io_pad
Xterm2 a2p_far a2n_far 0 rx_term

* DRAM END
Xdram dqp dqn ckp ckn q_even q_odd clk clkb vrx 0 dram_end

* KLU for the channel's sparse matrix. A 10 ps maximum step moved the eye by 1 mV and 0.001 UI
* against 5 ps at tt, for 17 % less CPU time (note "Lane bring-up").
* Source breakpoints nearer than one maximum step are dropped (minbreak), so the corners of the
* bench clocks and the aggressor streams no longer restart the step at a tenth of its length. With
* device bypass and looser absolute tolerances this takes about a third off the CPU time, and the
* eye moves by under 1 mV (note "CPU of the transistor lane"). Keep minbreak equal to the maximum
* step when either changes.
.options klu bypass=1 abstol=1e-10 vntol=1e-5 minbreak=10p
.tran 2p {tstop} 0 10p

.control
set num_threads=1
save dqp dqn clk q_even q_odd vtx#branch vrx#branch a1p_far a1n_far a2p_far a2n_far
run
let vdiff = v(dqp) - v(dqn)
let agg1 = v(a1p_far) - v(a1n_far)
let agg2 = v(a2p_far) - v(a2n_far)
let itx = -i(vtx)
let irx = -i(vrx)
set wr_singlescale
set wr_vecnames
wrdata lane.txt vdiff clk q_even q_odd itx irx agg1 agg2
quit
.endc
.end
