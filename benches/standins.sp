* Behavioural stand-ins for the lane's leaf cells, with the cells' own names and ports.
* Bench-only: the lane was first closed on these, then each was swapped for its transistors.
* Levels are fixed at 1.8 V, so they serve at the typical corner alone.

* DIGITAL PRIMITIVES
.model sb_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30e-12 t_fall=30e-12)
.model sb_lat d_dlatch(data_delay=40e-12 enable_delay=40e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model sb_dff d_dff(clk_delay=60e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model sb_inv d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model sb_and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model sb_or d_or(rise_delay=10e-12 fall_delay=10e-12)
.model sb_nand d_nand(rise_delay=10e-12 fall_delay=10e-12)

.subckt ser2_latch_mux d0 d1 ck q vdd vss
Ain [d0 d1 ck] [xd0 xd1 xck] sb_adc
Ackb xck xckb sb_inv
Al0 xd0 xck null null l0 l0b sb_lat
Al1a xd1 xck null null l1a l1ab sb_lat
Al1b l1a xckb null null l1b l1bb sb_lat
Asel0 [l0 xckb] s0 sb_and
Asel1 [l1b xck] s1 sb_and
Amux [s0 s1] xq sb_or
Aout [xq] [q] sb_dac
.ends ser2_latch_mux

.subckt ffe_retime even odd ck e_pre o_pre e_main o_main e_post o_post vdd vss
Ain [even odd ck] [xe xo xck] sb_adc
Ackb xck xckb sb_inv
Ae1 xe xck null null eh ehb sb_lat
Ae2 eh xckb null null ehl ehlb sb_lat
Ae3 ehl xck null null ehlh ehlhb sb_lat
Ao1 xo xck null null oh ohb sb_lat
Ao2 oh xckb null null ohl ohlb sb_lat
Ao3 ohl xck null null ohlh ohlhb sb_lat
Ao4 ohlh xckb null null ohlhl ohlhlb sb_lat
Aout [eh ohl ohlh ehl ehlh ohlhl] [e_pre o_pre e_main o_main e_post o_post] sb_dac
.ends ffe_retime

.subckt cursor_path e o ck dt4 dt3 dt2 dt1 dt0 out outb vdd vss
Ain [e o ck] [xe xo xck] sb_adc
Ackb xck xckb sb_inv
Asel0 [xe xckb] s0 sb_and
Asel1 [xo xck] s1 sb_and
Amux [s0 s1] xq sb_or
Aqb xq xqb sb_inv
Aout [xq xqb] [out outb] sb_dac
.ends cursor_path

* Segment driver: the data value as a smooth function of the cursor inputs, the select decoded statically.
.subckt seg_drv main pre post sel2 sel1 sel0 pg ng vdd vss legs=1
Bcode code vss V = 4*(v(sel2)>0.9) + 2*(v(sel1)>0.9) + (v(sel0)>0.9)
Bx x vss V = (abs(v(code)-1)<0.5)*(v(main)/1.8) + (abs(v(code)-2)<0.5)*(v(pre)/1.8)
+ + (abs(v(code)-3)<0.5)*(v(post)/1.8) + (abs(v(code)-4)<0.5)
Ben en vss V = (v(code)>0.5)*(v(code)<5.5)
Bpg pg vss V = 1.8*(1 - v(x)*v(en))
Bng ng vss V = 1.8*(1 - v(x))*v(en)
.ends seg_drv

* Leg: base branch plus binary trims behind one data switch, conductance 0.926 mS + code * 13.65 uS
* a leg, about 800 ohm at code 24.
.subckt sst_leg pg ng pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad vdd vss legs=1
.func son(x) {0.5 + 0.5*tanh(12*(x - 0.9))}
Bup vdd pad I = {legs} * (v(vdd) - v(pad)) * son(v(vdd)-v(pg)) * (926u + 436.8u*(v(pun5)<0.9)
+ + 218.4u*(v(pun4)<0.9) + 109.2u*(v(pun3)<0.9) + 54.6u*(v(pun2)<0.9) + 27.3u*(v(pun1)<0.9) + 13.65u*(v(pun0)<0.9))
Bdown pad vss I = {legs} * (v(pad) - v(vss)) * son(v(ng)) * (926u + 436.8u*(v(pd5)>0.9)
+ + 218.4u*(v(pd4)>0.9) + 109.2u*(v(pd3)>0.9) + 54.6u*(v(pd2)>0.9) + 27.3u*(v(pd1)>0.9) + 13.65u*(v(pd0)>0.9))
Cpad pad vss {60f*legs}
.ends sst_leg

.subckt io_pad pad vdd vss
Cpad pad vss 210f
.ends io_pad

.subckt rx_term inp inn vss
Rp inp ct 50
Rn inn ct 50
Cct ct vss 20p
.ends rx_term

.subckt clk_rx inp inn clk clkb vdd vss
Bc c vss V = 0.9 + 0.9*tanh(20*(v(inp)-v(inn)))
Rc c clk 100
Cc clk vss 0.2p
Bcb cb vss V = 0.9 - 0.9*tanh(20*(v(inp)-v(inn)))
Rcb cb clkb 100
Ccb clkb vss 0.2p
.ends clk_rx

* Sampler: decision taken at the rising clock, outputs precharged high while the clock is low.
.subckt strongarm inp inn clk outp outn vdd vss
Bdiff diff vss V = 0.9 + 200*(v(inp)-v(inn))
Ain [diff clk] [xdiff xclk] sb_adc
Adec xdiff xclk null null dec decb sb_dff
Aon [xclk dec] xon sb_nand
Aop [xclk decb] xop sb_nand
Aout [xop xon] [outp outn] sb_dac
.ends strongarm

.subckt sr_latch s_n r_n q qb vdd vss
Ain [s_n r_n] [xs xr] sb_adc
Aq [xs xqb] xq sb_nand
Aqb [xr xq] xqb sb_nand
Aout [xq xqb] [q qb] sb_dac
.ends sr_latch
