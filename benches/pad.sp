pad capacitance at vdd/2

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* AC ADMITTANCE
Xpad pad vdd 0 io_pad
Rbias mid pad 1Meg
Iac 0 pad dc 0 ac 1

* SAME AT VDD/4 AND 3VDD/4
Vlow low 0 {vdd/4}
Xlow padlow vdd 0 io_pad
Rlow low padlow 1Meg
Ilow 0 padlow dc 0 ac 1
Vhigh high 0 {3*vdd/4}
Xhigh padhigh vdd 0 io_pad
Rhigh high padhigh 1Meg
Ihigh 0 padhigh dc 0 ac 1

* CHARGE ON A 100 MV STEP
Xstep step vdd 0 io_pad
Vstep step 0 pwl(0 {vdd/2-0.05} 1n {vdd/2-0.05} 2n {vdd/2+0.05} 3n {vdd/2+0.05})

.control
set num_threads=1

ac lin 1 1e9 1e9
let cap_ff = 1e15*imag(1/v(pad))/(2*pi*1e9)
let cap_quarter_ff = 1e15*imag(1/v(padlow))/(2*pi*1e9)
let cap_three_quarter_ff = 1e15*imag(1/v(padhigh))/(2*pi*1e9)
print cap_ff cap_quarter_ff cap_three_quarter_ff

tran 5p 3n
meas tran step_charge integ i(vstep) from=0.5n to=3n
let cap_tran_ff = -1e15*step_charge/0.1
print cap_tran_ff
.endc
.end
