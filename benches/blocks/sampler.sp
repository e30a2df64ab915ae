* tailored-write-phy block run: strongarm aperture by a step that slips against the dram_end clock
.include header.spice
.include cells.spice
.include dram_end.sp

.param vcm={vdd/2} clock_swing=0.3 input_step=20m
.param level=0.5 start=300p vernier=2p

* SUPPLY
Vrx vrx 0 {vdd}

* CLOCK INTO THE DRAM END'S PADS, 50 OHM A SIDE
* 0.6 V differential at the source is 0.3 V at the pads, about what the clock block run gives there.
Vckp ckp_src 0 PULSE({vcm-clock_swing} {vcm+clock_swing} 1n 200p 200p 300p 1n)
Vckn ckn_src 0 PULSE({vcm+clock_swing} {vcm-clock_swing} 1n 200p 200p 300p 1n)
Rckp ckp_src ckp 50
Rckn ckn_src ckn 50

* DATA STEP THAT SLIPS ONE VERNIER A CYCLE AGAINST THE CLOCK
* The pads see half the source swing: from shift - input_step to shift + input_step, with the
* shift that leaves the share level of the aperture weight ahead of the flip point.
Vdqp dqp_src 0 PULSE({vcm+input_step*(level-1)} {vcm+input_step*level} {1.1n+start-5p} 10p 10p 490p {1n+vernier})
Vdqn dqn_src 0 PULSE({vcm-input_step*(level-1)} {vcm-input_step*level} {1.1n+start-5p} 10p 10p 490p {1n+vernier})
Rdqp dqp_src dqp 50
Rdqn dqn_src dqn 50

Xdram dqp dqn ckp ckn q_even q_odd clk clkb vrx 0 dram_end

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.include runs.sp
.end
