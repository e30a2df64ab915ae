vref divider and chop switch

Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* DIVIDER ALONE
Xref ref vdiv 0 vref_div

* ON-RESISTANCE, BOTH STATES
Vhi hi 0 {vdd/2+0.5m}
Vlo0a lo0a 0 {vdd/2-0.5m}
Vlo0b lo0b 0 {vdd/2-0.5m}
Vlo1a lo1a 0 {vdd/2-0.5m}
Vlo1b lo1b 0 {vdd/2-0.5m}
Xstraight hi hi 0 lo0a lo0b vdd 0 chop_switch
Xcrossed hi hi vdd lo1a lo1b vdd 0 chop_switch

* SWAP WITH THE DIVIDER AND A ZQ-LIKE SOURCE
Xtref tref vdd 0 vref_div
Vzq zqs 0 {vdd/2+0.05}
Rzq zqs zq 200
Vswap swap 0 pwl(0 0 20n 0 20.05n {vdd})
Xchop tref zq swap outa outb vdd 0 chop_switch
Cina outa 0 40f   $ strongarm pair gate, W=10 L=0.4
Cinb outb 0 40f

* INPUT CAPACITANCE WITH THE COMPARATOR LOAD
Vcin cin 0 dc {vdd/2} ac 1
Vcinb cinb 0 {vdd/2}
Xcin cin cinb 0 cin_a cin_b vdd 0 chop_switch
Cload_a cin_a 0 40f
Cload_b cin_b 0 40f

.control
set num_threads=1

op
let vref_ratio_error_pct = 100*(v(ref)/v(vdiv)-0.5)/0.5
let vref_current_ua = -1e6*i(vdiv)
print vref_ratio_error_pct vref_current_ua
let ron = vector(4)
let ron[0] = 1m/abs(i(vlo0a))
let ron[1] = 1m/abs(i(vlo0b))
let ron[2] = 1m/abs(i(vlo1a))
let ron[3] = 1m/abs(i(vlo1b))
let chop_ron_ohm = vecmax(ron)
print chop_ron_ohm

ac lin 1 1e6 1e6
let chop_cin_ff = 1e15*imag(-i(vcin))/(2*pi*1e6)
print chop_cin_ff

tran 5p 60n
let erra = abs(v(outa)-v(zqs))
let errb = abs(v(outb)-v(tref)[0])
meas tran settle_a when erra=1m cross=last
meas tran settle_b when errb=1m cross=last
let chop_settle_ns = 1e9*(max(settle_a, settle_b)-20.025n)
let kick = abs(v(tref)-v(tref)[0])
meas tran kick_v max kick from=20n to=60n
let chop_ref_kick_mv = 1e3*kick_v
print chop_settle_ns chop_ref_kick_mv

meas tran ref_before find v(tref) at=19n
meas tran zq_before find v(zq) at=19n
meas tran a_before find v(outa) at=19n
meas tran b_before find v(outb) at=19n
meas tran ref_after find v(tref) at=59n
meas tran zq_after find v(zq) at=59n
meas tran a_after find v(outa) at=59n
meas tran b_after find v(outb) at=59n
let routing = vector(4)
let routing[0] = abs(a_before-ref_before)
let routing[1] = abs(b_before-zq_before)
let routing[2] = abs(a_after-zq_after)
let routing[3] = abs(b_after-ref_after)
let chop_route_errors = length(routing)*mean(routing gt 1m)
print chop_route_errors

* COLD REPEAT AT THE RUN'S SUPPLY
* At ss this is the crossing of 1.71 V, high poly and -40 C, where the gates sit nearest threshold.
* The measures take new names because a failed meas would keep the value of the warm run.
option temp=-40
op
let ron_cold = vector(4)
let ron_cold[0] = 1m/abs(i(vlo0a))
let ron_cold[1] = 1m/abs(i(vlo0b))
let ron_cold[2] = 1m/abs(i(vlo1a))
let ron_cold[3] = 1m/abs(i(vlo1b))
let chop_ron_cold_ohm = vecmax(ron_cold)
print chop_ron_cold_ohm

tran 5p 60n
let erra_cold = abs(v(outa)-v(zqs))
let errb_cold = abs(v(outb)-v(tref)[0])
meas tran settle_cold_a when erra_cold=1m cross=last
meas tran settle_cold_b when errb_cold=1m cross=last
let chop_settle_cold_ns = 1e9*(max(settle_cold_a, settle_cold_b)-20.025n)
print chop_settle_cold_ns
.endc
.end
