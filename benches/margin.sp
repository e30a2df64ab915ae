* tailored-write-phy margin: offset codes -4 to +4 of the transistor driver through the long channel
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include tx_slice.sp
.include long4.sp
.include codes.sp

* SUPPLIES
* The slice powers up over its first nanosecond, as in the lane, so the operating point holds no
* latch state and the channel's slow branches start uncharged.
Vtx vtx 0 PWL(0 0 1n {vdd})
Vrx vrx 0 {vdd}
Vbench vbench 0 {vdd}
Vmid mid 0 {vdd/2}

* BENCH CLOCKS THROUGH 50 OHM AND KIT BUFFERS
* The script writes their PWL sources into codes.sp, and they stop once the word has reached the segments.
R250 ck250_src ck250_in 50
Xb250 ck250_in 0 0 vbench vbench ck250 sky130_fd_sc_hd__clkbuf_8
R500 ck500_src ck500_in 50
Xb500 ck500_in 0 0 vbench vbench ck500 sky130_fd_sc_hd__clkbuf_8
R1g ck1g_src ck1g_in 50
Xb1g ck1g_in 0 0 vbench vbench ck1g sky130_fd_sc_hd__clkbuf_8

* WORD HELD AT 0x55 THROUGH 50 OHM AND KIT BUFFERS
* d0 goes first, so the even stream is 1 and the odd stream 0. Once the clocks stop, the main cursor
* holds the stream that the final mux selects at the level where ck1g stopped, and one more ck1g edge
* gives the other polarity without a new pass through the serialiser.
Vone d_one 0 PWL(0 0 1n {vdd})
Rd0 d_one d0_in 50
Xbd0 d0_in 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_4
Rd1 0 d1_in 50
Xbd1 d1_in 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_4
Rd2 d_one d2_in 50
Xbd2 d2_in 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_4
Rd3 0 d3_in 50
Xbd3 d3_in 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_4
Rd4 d_one d4_in 50
Xbd4 d4_in 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_4
Rd5 0 d5_in 50
Xbd5 d5_in 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_4
Rd6 d_one d6_in 50
Xbd6 d6_in 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_4
Rd7 0 d7_in 50
Xbd7 d7_in 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_4

* SERIALISER AND CURSOR PATHS, DUTY TRIM AT CODE 16
Xfront d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g vtx 0 0 0 0 main_p pre_p post_p main_n pre_n post_n vtx 0 tx_front

* NEAR-END PADS
Xpadp txp vtx 0 io_pad
Xpadn txn vtx 0 io_pad

* CHANNEL: AGGRESSOR, DQ, AGGRESSOR, CLOCK
Xchannel a1p a1n txp txn a2p a2n ckp_tx ckn_tx a1p_far a1n_far dqp dqn a2p_far a2n_far ckp ckn chan_long4

* NEIGHBOURS AT REST: 50 OHM TO MID-RAIL AND PADS AT THE NEAR END, PADS AND RX_TERM AT THE FAR END
Ra1p a1p mid 50
Ra1n a1n mid 50
Ra2p a2p mid 50
Ra2n a2n mid 50
Rckp ckp_tx mid 50
Rckn ckn_tx mid 50
Xpa1p a1p vtx 0 io_pad
Xpa1n a1n vtx 0 io_pad
Xpa2p a2p vtx 0 io_pad
Xpa2n a2n vtx 0 io_pad
Xpckp ckp_tx vtx 0 io_pad
Xpckn ckn_tx vtx 0 io_pad
Xfa1p a1p_far vrx 0 io_pad
Xfa1n a1n_far vrx 0 io_pad
Xta1 a1p_far a1n_far 0 rx_term
Xfa2p a2p_far vrx 0 io_pad
Xfa2n a2n_far vrx 0 io_pad
Xta2 a2p_far a2n_far 0 rx_term
Xfckp ckp vrx 0 io_pad
Xfckn ckn vrx 0 io_pad
Xtck ckp ckn 0 rx_term

* DRAM END OF THE DQ PAIR: PADS, TERMINATION AND BOTH SAMPLERS WITH THEIR CLOCKS LOW
Xdpadp dqp vrx 0 io_pad
Xdpadn dqn vrx 0 io_pad
Xterm dqp dqn 0 rx_term
Xeven dqp dqn 0 even_p even_n vrx 0 strongarm
Xodd dqp dqn 0 odd_p odd_n vrx 0 strongarm

* Device bypass skips the static serialiser's devices once the clocks stop. It saved about a sixth
* of the CPU at tt and moved no figure by more than 0.01 mV (note "Margin bench settling").
.options klu bypass=1
.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
save txp txn dqp dqn
run
let rx_diff = v(dqp) - v(dqn)
let rx_cm = (v(dqp) + v(dqn)) / 2
let tx_diff = v(txp) - v(txn)
let tx_cm = (v(txp) + v(txn)) / 2
set wr_singlescale
set wr_vecnames
wrdata margin_wave.txt rx_diff rx_cm tx_diff tx_cm
quit
.endc
.end
