* tailored-write-phy block run: steps of one data segment through the ladder, the other fifteen static
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include tx_slice.sp
.include ladder.sp
.include stimulus.sp
.include codes.sp
.include hookup.sp

* SUPPLIES
Vtx vtx 0 {vdd}
Vrx vrx 0 {vdd}
Vbench vbench 0 {vdd}
Vmid mid 0 {vdd/2}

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

* SERIALISER AND CURSOR PATHS
Xfront d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g vtx 0 0 0 0 tx_main_p tx_pre_p tx_post_p tx_main_n tx_pre_n tx_post_n vtx 0 tx_front

* NEAR-END PADS OF THE DRIVEN PAIR
Xpadp txp vtx 0 io_pad
Xpadn txn vtx 0 io_pad

.options klu
.tran 2p {tstop} 0 10p

.control
set num_threads=1
save $probes
optran 0 0 0 0.1n 10n 0
run
set wr_singlescale
set wr_vecnames
wrdata edges_wave.txt $probes
quit
.endc
.end
