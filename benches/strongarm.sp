StrongARM decisions at +-10 mV, clock to q, power and kickback

.param vcm=0.9 small=10m large=200m
.param period=1n

* SUPPLIES
Vdd vdd 0 {vdd}
Vsa vdd_sa 0 {vdd}
Vsr vdd_sr 0 {vdd}
Vss vss 0 0

* CLOCK THROUGH A BENCH BUFFER
Vclk clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
Rclk clksrc clkin 50
XBP1 clkb1 clkin vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN1 clkb1 clkin 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 clkbuf clkb1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBN2 clkbuf clkb1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vamm clkbuf clk 0

* INPUT PATTERN, ONE VALUE A CYCLE, 25 OHM PER SIDE
Vdiff diff 0 PWL(0 0
+ 0.02n {large} 1n {large} 1.02n {-small} 2n {-small} 2.02n {-large} 3n {-large} 3.02n {small}
+ 4n {small} 4.02n {small} 5n {small} 5.02n {-small} 6n {-small} 6.02n {-small} 7n {-small} 7.02n {small}
+ 8n {small} 8.02n {large} 9n {large} 9.02n {-small} 10n {-small} 10.02n {-large} 11n {-large} 11.02n {small}
+ 12n {small})
Bp srcp 0 V = {vcm} + v(diff)/2
Bn srcn 0 V = {vcm} - v(diff)/2
Rp srcp inp 25
Rn srcn inn 25

XSA inp inn clk outp outn vdd_sa vss strongarm
XSR outn outp q qb vdd_sr vss sr_latch

* HELD COPIES FOR THE INPUT CAPACITANCE, PRECHARGE AND DECIDED
Vac_pre in_pre 0 DC {vcm} AC 1
Vac_eval in_eval 0 DC {vcm+5m} AC 1
Vref_in in_ref 0 {vcm}
Vlow clk_low 0 0
Vhigh clk_high 0 {vdd}
XPRE in_pre in_ref clk_low pre_p pre_n vdd vss strongarm
XEVAL in_eval in_ref clk_high eval_p eval_n vdd vss strongarm
XPRE_SR pre_n pre_p pre_q pre_qb vdd vss sr_latch
XEVAL_SR eval_n eval_p eval_q eval_qb vdd vss sr_latch

* LOAD ON THE LATCH OUTPUTS
XLP1 ql q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1 ql q 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP2 qbl qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 qbl qb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
let expected = vector(12)
compose expected values 1 0 0 1 1 0 0 1 1 0 0 1
let errors = 0
let clk_q_ps = 0
let clk_out_ps = 0
let reset_ps = 0
let kick_diff_mv = 0
let kick_cm_mv = 0
let kick_charge_fc = 0
let power_uw = 0
let latch_power_uw = 0
let clk_charge_fc = 0

foreach level 0.86 0.95
  alterparam vcm = $level
  reset
  tran 2p 12.5n
  let vd = v(vdd)
  let half = vd[0]/2

  * EACH DECISION
  let k = 0
  while k lt 12
    let tsource = k*1n + 0.5n
    meas tran tedge when v(clk)=$&half rise=1 from=$&tsource
    let tmid = tedge + 25p
    let tend = tedge + 450p
    meas tran qend find v(q) at=$&tend
    meas tran hi find v(outp) at=$&tend
    meas tran lo find v(outn) at=$&tend
    let bit = qend gt half
    let spread = abs(hi - lo)
    if bit ne expected[k]
      let errors = errors + 1
    end
    if spread lt 0.8*vd[0]
      let errors = errors + 1
    end

    * DELAYS
    if k gt 0
      if bit
        meas tran tout when v(outn)=$&half fall=1 from=$&tedge
      else
        meas tran tout when v(outp)=$&half fall=1 from=$&tedge
      end
      let clk_out_ps = max(clk_out_ps, 1e12*(tout - tedge))
      let nearly = 0.9*vd[0]
      meas tran tdrop when v(clk)=$&half fall=1 from=$&tedge
      if bit
        meas tran tback when v(outn)=$&nearly rise=1 from=$&tdrop
      else
        meas tran tback when v(outp)=$&nearly rise=1 from=$&tdrop
      end
      let reset_ps = max(reset_ps, 1e12*(tback - tdrop))
      if expected[k] ne expected[k-1]
        if bit
          meas tran tq when v(q)=$&half rise=1 from=$&tedge
        else
          meas tran tq when v(q)=$&half fall=1 from=$&tedge
        end
        let clk_q_ps = max(clk_q_ps, 1e12*(tq - tedge))
      end
    end

    * KICKBACK
    let tstop = tedge + 480p
    let pinerr = v(inp) - v(inn) - v(diff)
    let cmerr = (v(inp) + v(inn))/2 - $level
    meas tran dmax max pinerr from=$&tmid to=$&tstop
    meas tran dmin min pinerr from=$&tmid to=$&tstop
    meas tran cmax max cmerr from=$&tmid to=$&tstop
    meas tran cmin min cmerr from=$&tmid to=$&tstop
    let kick_diff_mv = max(kick_diff_mv, 1000*max(abs(dmax), abs(dmin)))
    let kick_cm_mv = max(kick_cm_mv, 1000*max(abs(cmax), abs(cmin)))
    let before = tedge - 50p
    let after = tedge + 150p
    let ipin = (v(srcp) - v(inp))/25
    meas tran qkick integ ipin from=$&before to=$&after
    let kick_charge_fc = max(kick_charge_fc, 1e15*abs(qkick))
    let k = k + 1
  end

  * POWER AND CLOCK CHARGE
  meas tran isa avg i(vsa) from=2n to=12n
  meas tran isr avg i(vsr) from=2n to=12n
  meas tran qclk integ i(vamm) from=4.4n to=4.8n
  let power_uw = max(power_uw, -1e6*isa*vd[0])
  let latch_power_uw = max(latch_power_uw, -1e6*isr*vd[0])
  let clk_charge_fc = max(clk_charge_fc, 1e15*qclk)
end

let clk_cap_ff = clk_charge_fc/vd[0]
print errors clk_q_ps clk_out_ps reset_ps kick_diff_mv kick_cm_mv kick_charge_fc power_uw latch_power_uw clk_cap_ff

* INPUT CAPACITANCE AT 1 GHZ
alterparam vcm = 0.9
reset
ac lin 1 1G 1G
let cin_pre_ff = 1e15*abs(imag(i(vac_pre)))/(2*pi*1e9)
let cin_eval_ff = 1e15*abs(imag(i(vac_eval)))/(2*pi*1e9)
print cin_pre_ff cin_eval_ff
.endc
.end
