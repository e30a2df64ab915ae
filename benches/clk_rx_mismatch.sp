Clock receiver duty error under mismatch, 0.3 V amplitude

.param vcm=0.9 amp=0.3 freq=1G

* SUPPLIES
Vdd vdd 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vss vss 0 0

* FORWARDED CLOCK AFTER THE CHANNEL, 25 OHM PER SIDE
Vp srcp 0 SIN({vcm} {amp/2} {freq} 0 0 0)
Vn srcn 0 SIN({vcm} {-amp/2} {freq} 0 0 0)
Rp srcp inp 25
Rn srcn inn 25

XRX inp inn clk clkb vdd_rx vss clk_rx

* SAMPLER LOADS
Vdp dp 0 {0.9+0.05}
Vdn dn 0 {0.9-0.05}
XEVEN dp dn clk even_p even_n vdd vss strongarm
XODD dp dn clkb odd_p odd_n vdd vss strongarm
XEVEN_SR even_n even_p even_q even_qb vdd vss sr_latch
XODD_SR odd_n odd_p odd_q odd_qb vdd vss sr_latch

.control
set num_threads=1
tran 1p 12n
let vv = v(vdd)
let half = vv[0]/2

* TWO PERIODS AFTER SETTLING
meas tran rise1 when v(clk)=$&half rise=1 from=9n
meas tran rise2 when v(clk)=$&half rise=2 from=9n
meas tran rise3 when v(clk)=$&half rise=3 from=9n
meas tran fall1 when v(clk)=$&half fall=1 from=$&rise1
meas tran fall2 when v(clk)=$&half fall=2 from=$&rise1
let high = (fall1 - rise1 + fall2 - rise2)/2
let duty_error_pct = 100*(2*high/(rise3 - rise1) - 0.5)
print duty_error_pct
.endc
.end
