* tailored-write-phy block run: forwarded clock at phase code 0 to the samplers' clock pins
.include header.spice
.include cells.spice
.include kit_buffers.spice
.include clk_fwd.sp
.include dram_end.sp
.include ladder.sp
.include codes.sp
.include hookup.sp

* SUPPLIES
Vtx vtx 0 {vdd}
Vrx vrx 0 {vdd}
Vbench vbench 0 {vdd}
Vmid mid 0 {vdd/2}

* FORWARDED CLOCK SOURCE AT PHASE CODE 0
Vph ckph_src 0 PULSE(0 {vdd} 0 50p 50p 0.45n 1n)
Rph ckph_src ckph_in 50
Xbph ckph_in 0 0 vbench vbench ckph sky130_fd_sc_hd__clkbuf_8

* CLOCK PATTERN AND PADS
Xck_pattern vtx 0 ckph vtx 0 0 0 0 ck_p ck_n vtx 0 cursor_path
Xck_padp ckp_tx vtx 0 io_pad
Xck_padn ckn_tx vtx 0 io_pad

* DRAM END
Xdram dqp dqn ckp ckn q_even q_odd clk clkb vrx 0 dram_end

.options klu
.tran 2p {tstop} 0 10p

.control
set num_threads=1
save ckph_src clk clkb ckp ckn
optran 0 0 0 0.1n 10n 0
run
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt ckph_src clk clkb ckp ckn
quit
.endc
.end
