termination resistance and impedance

Vdd vdd 0 {vdd}

* DC RESISTANCE
Xdc dcp dcn 0 rx_term
Vdcp dcp 0 {vdd/2+0.1}
Vdcn dcn 0 {vdd/2-0.1}

* DIFFERENTIAL DRIVE
Xdiff dfp dfn 0 rx_term
Vdfp dfp 0 dc {vdd/2} ac 0.5
Vdfn dfn 0 dc {vdd/2} ac 0.5 180

* COMMON-MODE DRIVE
Xcm cm cm 0 rx_term
Vcm cm 0 dc {vdd/2} ac 1

.control
set num_threads=1

op
let term_ohm_p = (v(dcp)-v(xdc.tap))/(-i(vdcp))
let term_ohm_n = (v(xdc.tap)-v(dcn))/i(vdcn)
let term_ohm_mismatch_pct = 200*(term_ohm_p-term_ohm_n)/(term_ohm_p+term_ohm_n)
print term_ohm_p term_ohm_n term_ohm_mismatch_pct

ac lin 1 1e9 1e9
let zdiff = 1/(-i(vdfp))
let term_zdiff_ohm = mag(zdiff)
let term_par_cap_ff = 1e15*imag(1/zdiff)/(2*pi*1e9)
let zcm = 1/(-i(vcm))
let term_zcm_ohm = mag(zcm)
print term_zdiff_ohm term_par_cap_ff term_zcm_ohm

ac lin 1 1e6 1e6
let term_cap_pf = -1e12/(2*pi*1e6*imag(1/(-i(vcm))))
print term_cap_pf

ac dec 50 1e6 1e10
let ph = ph(1/(-i(vcm)))
meas ac cm_corner_hz when ph=-0.785398 rise=1
let term_cm_corner_mhz = cm_corner_hz/1e6
print term_cm_corner_mhz
.endc
.end
