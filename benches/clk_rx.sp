Clock receiver duty error, skew, delay and supply current, at the corner and at both ends of the temperature range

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

* Every figure is made here, in the const plot, so that it outlives the transients' plots.
let duty_error_pct = 0
let skew_ps = 0
let delay_max_ps = 0
let delay_min_ps = 1e3
let current_ua = 0
let edge_ps = 0
let cin_ff = 0
let duty_error_cross_pct = 0
let delay_max_cross_ps = 0
let stopped_cases = 0
let cases = 0

* Pass 1 is the corner itself. Passes 2 and 3 keep the corner's process, passives and supply at
* -40 C and 105 C, the crossings of the specification's range. The temperature is set after each
* reset, because reset restores the corner's own.
foreach pass 1 2 3
  foreach level 0.6 0.9 1.2
    foreach swing 0.3 1.0
      alterparam vcm = $level
      alterparam amp = $swing
      reset
      if $pass eq 2
        option temp=-40
      end
      if $pass eq 3
        option temp=105
      end
      tran 1p 16n
      let cases = cases + 1
      let vv = v(vdd)
      let half = vv[0]/2
      let vin = v(inp) - v(inn)

      * A RECEIVER THAT STOPS
      let last_rise = -1
      meas tran last_rise when v(clk)=$&half rise=6 from=10n
      if last_rise lt 0
        echo "clk_rx stopped: pass $pass, common mode $level V, amplitude $swing V"
        let stopped_cases = stopped_cases + 1
        continue
      end

      * FOUR PERIODS AFTER SETTLING
      let start = 10n
      while start lt 14n
        meas tran rise1 when v(clk)=$&half rise=1 from=$&start
        meas tran fall1 when v(clk)=$&half fall=1 from=$&rise1
        meas tran rise2 when v(clk)=$&half rise=1 from=$&fall1
        meas tran brise1 when v(clkb)=$&half rise=1 from=$&start
        meas tran bfall1 when v(clkb)=$&half fall=1 from=$&brise1
        meas tran brise2 when v(clkb)=$&half rise=1 from=$&bfall1
        let early = rise1 - 0.5n
        meas tran bfall0 when v(clkb)=$&half fall=1 from=$&early
        let early = fall1 - 0.5n
        meas tran brise0 when v(clkb)=$&half rise=1 from=$&early
        let early = rise1 - 1n
        meas tran cross when vin=0 rise=1 from=$&early

        let duty = 100*((fall1 - rise1)/(rise2 - rise1) - 0.5)
        let dutyb = 100*((bfall1 - brise1)/(brise2 - brise1) - 0.5)
        let skew_rise = 1e12*(bfall0 - rise1)
        let skew_fall = 1e12*(brise0 - fall1)
        let delay = 1e12*(rise1 - cross)
        if $pass eq 1
          if abs(duty) gt abs(duty_error_pct)
            let duty_error_pct = duty
          end
          if abs(dutyb) gt abs(duty_error_pct)
            let duty_error_pct = dutyb
          end
          if abs(skew_rise) gt abs(skew_ps)
            let skew_ps = skew_rise
          end
          if abs(skew_fall) gt abs(skew_ps)
            let skew_ps = skew_fall
          end
          let delay_max_ps = max(delay_max_ps, delay)
          let delay_min_ps = min(delay_min_ps, delay)
        else
          if abs(duty) gt abs(duty_error_cross_pct)
            let duty_error_cross_pct = duty
          end
          if abs(dutyb) gt abs(duty_error_cross_pct)
            let duty_error_cross_pct = dutyb
          end
          let delay_max_cross_ps = max(delay_max_cross_ps, delay)
        end
        let start = start + 1n
      end

      if $pass eq 1
        * EDGES, 20 TO 80 %
        let low = 0.2*vv[0]
        let high = 0.8*vv[0]
        meas tran trise trig v(clk) val=$&low rise=1 td=10n targ v(clk) val=$&high rise=1 td=10n
        meas tran tfall trig v(clk) val=$&high fall=1 td=10n targ v(clk) val=$&low fall=1 td=10n
        let edge_ps = max(edge_ps, 1e12*max(trise, tfall))

        * SUPPLY AND INPUT CAPACITANCE AT THE FUNDAMENTAL
        meas tran irx avg i(vrx) from=10n to=14n
        let current_ua = max(current_ua, -1e6*irx)
        let phase = 2*pi*1e9*time
        let ic = -i(vp)*cos(phase)
        let is = -i(vp)*sin(phase)
        let vc = v(inp)*cos(phase)
        let vs = v(inp)*sin(phase)
        meas tran ic1 integ ic from=10n to=14n
        meas tran is1 integ is from=10n to=14n
        meas tran vc1 integ vc from=10n to=14n
        meas tran vs1 integ vs from=10n to=14n
        let cin = 1e15*(ic1*vs1 - is1*vc1)/((vc1^2 + vs1^2)*2*pi*1e9)
        let cin_ff = max(cin_ff, cin)
      end
    end
  end
end

let power_uw = current_ua*vv[0]
print cases stopped_cases duty_error_pct skew_ps delay_max_ps delay_min_ps edge_ps current_ua power_uw cin_ff duty_error_cross_pct delay_max_cross_ps
.endc
.end
