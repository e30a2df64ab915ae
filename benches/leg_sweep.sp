sst_leg trim code sweep at vdd/2 and at the link levels

VSUP vdd 0 {vdd}
VCODE code 0 0

* CODE BITS
Bbit5 bit5 0 v = floor(v(code)/32 + 0.001) - 2*floor(v(code)/64 + 0.001)
Bbit4 bit4 0 v = floor(v(code)/16 + 0.001) - 2*floor(v(code)/32 + 0.001)
Bbit3 bit3 0 v = floor(v(code)/8 + 0.001) - 2*floor(v(code)/16 + 0.001)
Bbit2 bit2 0 v = floor(v(code)/4 + 0.001) - 2*floor(v(code)/8 + 0.001)
Bbit1 bit1 0 v = floor(v(code)/2 + 0.001) - 2*floor(v(code)/4 + 0.001)
Bbit0 bit0 0 v = floor(v(code) + 0.001) - 2*floor(v(code)/2 + 0.001)

* ACTIVE-LOW PULL-UP CODE
Bpun5 pun5 0 v = {vdd}*(1 - v(bit5))
Bpun4 pun4 0 v = {vdd}*(1 - v(bit4))
Bpun3 pun3 0 v = {vdd}*(1 - v(bit3))
Bpun2 pun2 0 v = {vdd}*(1 - v(bit2))
Bpun1 pun1 0 v = {vdd}*(1 - v(bit1))
Bpun0 pun0 0 v = {vdd}*(1 - v(bit0))

* PULL-DOWN CODE
Bpd5 pd5 0 v = {vdd}*v(bit5)
Bpd4 pd4 0 v = {vdd}*v(bit4)
Bpd3 pd3 0 v = {vdd}*v(bit3)
Bpd2 pd2 0 v = {vdd}*v(bit2)
Bpd1 pd1 0 v = {vdd}*v(bit1)
Bpd0 pd0 0 v = {vdd}*v(bit0)

* PULL-UP UNDER TEST
* The other side's trim bits stay at the swept code, with its data switch off.
XUP 0 0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad_up vdd 0 sst_leg
VPAD_UP pad_up 0 {vdd/2}
XUP_LINK 0 0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad_up_link vdd 0 sst_leg
VPAD_UP_LINK pad_up_link 0 {0.75*vdd}
XUP4 0 0 pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad_up4 vdd 0 sst_leg legs=4
VPAD_UP4 pad_up4 0 {vdd/2}

* PULL-DOWN UNDER TEST
XDOWN vdd vdd pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad_down vdd 0 sst_leg
VPAD_DOWN pad_down 0 {vdd/2}
XDOWN_LINK vdd vdd pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad_down_link vdd 0 sst_leg
VPAD_DOWN_LINK pad_down_link 0 {0.25*vdd}
XDOWN4 vdd vdd pun5 pun4 pun3 pun2 pun1 pun0 pd5 pd4 pd3 pd2 pd1 pd0 pad_down4 vdd 0 sst_leg legs=4
VPAD_DOWN4 pad_down4 0 {vdd/2}

.control
set num_threads=1
dc vcode 0 63 1

let vd = v(vdd)[0]
let r_pu = vd/2/i(vpad_up)
let r_pd = -vd/2/i(vpad_down)
let r_pu_link = 0.25*vd/i(vpad_up_link)
let r_pd_link = -0.25*vd/i(vpad_down_link)
let r_pu4 = vd/2/i(vpad_up4)
let r_pd4 = -vd/2/i(vpad_down4)
let share_pu = (vd - v(xup.up))/(vd/2)
let share_pd = v(xdown.down)/(vd/2)

* SEARCH AND STEPS
* A step is taken against the lower resistance of its pair, and a negative one is a reversal.
let best_pu = 0
let best_pd = 0
let max_pu = 0
let max_pd = 0
let min_pu = 100
let min_pd = 100
let legs4_pu = 0
let legs4_pd = 0
let k = 0
while k lt 64
  if abs(r_pu[k] - 800) lt abs(r_pu[best_pu] - 800)
    let best_pu = k
  end
  if abs(r_pd[k] - 800) lt abs(r_pd[best_pd] - 800)
    let best_pd = k
  end
  if abs(4*r_pu4[k]/r_pu[k] - 1) gt abs(legs4_pu)
    let legs4_pu = 4*r_pu4[k]/r_pu[k] - 1
  end
  if abs(4*r_pd4[k]/r_pd[k] - 1) gt abs(legs4_pd)
    let legs4_pd = 4*r_pd4[k]/r_pd[k] - 1
  end
  if k lt 63
    let step_pu = 100*(r_pu[k] - r_pu[k+1])/r_pu[k+1]
    let step_pd = 100*(r_pd[k] - r_pd[k+1])/r_pd[k+1]
    if step_pu gt max_pu
      let max_pu = step_pu
    end
    if step_pd gt max_pd
      let max_pd = step_pd
    end
    if step_pu lt min_pu
      let min_pu = step_pu
    end
    if step_pd lt min_pd
      let min_pd = step_pd
    end
  end
  let k = k + 1
end

* FIGURES
let high_pu = 63 - best_pu
let high_pd = 63 - best_pd
let ohm0_pu = r_pu[0]
let ohm0_pd = r_pd[0]
let ohm63_pu = r_pu[63]
let ohm63_pd = r_pd[63]
let ohm800_pu = r_pu[best_pu]
let ohm800_pd = r_pd[best_pd]
let link_pu = r_pu_link[best_pu]
let link_pd = r_pd_link[best_pd]
let switch_pu = 100*share_pu[best_pu]
let switch_pd = 100*share_pd[best_pd]
let legs4_pu = 100*legs4_pu
let legs4_pd = 100*legs4_pd
echo "pu_code_800 = $&best_pu"
echo "pu_steps_low = $&best_pu"
echo "pu_steps_high = $&high_pu"
echo "pu_max_step_pct = $&max_pu"
echo "pu_min_step_pct = $&min_pu"
echo "pu_ohm_code0 = $&ohm0_pu"
echo "pu_ohm_code63 = $&ohm63_pu"
echo "pu_ohm_code_800 = $&ohm800_pu"
echo "pu_ohm_link = $&link_pu"
echo "pu_switch_pct = $&switch_pu"
echo "pu_legs4_error_pct = $&legs4_pu"
echo "pd_code_800 = $&best_pd"
echo "pd_steps_low = $&best_pd"
echo "pd_steps_high = $&high_pd"
echo "pd_max_step_pct = $&max_pd"
echo "pd_min_step_pct = $&min_pd"
echo "pd_ohm_code0 = $&ohm0_pd"
echo "pd_ohm_code63 = $&ohm63_pd"
echo "pd_ohm_code_800 = $&ohm800_pd"
echo "pd_ohm_link = $&link_pd"
echo "pd_switch_pct = $&switch_pd"
echo "pd_legs4_error_pct = $&legs4_pd"
.endc

.end
