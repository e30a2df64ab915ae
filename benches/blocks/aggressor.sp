* tailored-write-phy block run: bench aggressor steps on pairs 1 and 3 of the four-pair ladder
.include header.spice
.include cells.spice
.include ladder.sp
.include hookup.sp

* SUPPLIES
Vtx vtx 0 {vdd}
Vrx vrx 0 {vdd}
Vbench vbench 0 {vdd}
Vmid mid 0 {vdd/2}

* AGGRESSOR SOURCES: ONE 0 TO 1 STEP, 60 PS EDGE CENTRED ON 1 NS
* Each copy of the ladder switches one aggressor, and the other sits at 0 through its own 50 ohm.
Vam1p am1p_src 0 PWL(0 0 0.97n 0 1.03n {vdd})
Vam1n am1n_src 0 PWL(0 {vdd} 0.97n {vdd} 1.03n 0)
Vap1p ap1p_src 0 PWL(0 0 0.97n 0 1.03n {vdd})
Vap1n ap1n_src 0 PWL(0 {vdd} 0.97n {vdd} 1.03n 0)

.options klu
.tran 2p {tstop} 0 10p

.control
set num_threads=1
save $probes
optran 0 0 0 0.1n 10n 0
run
set wr_singlescale
set wr_vecnames
wrdata aggressor_wave.txt $probes
quit
.endc
.end
