duty_chop: zq_cal's chopped comparator on the detector bus, with a deliberate comparator offset
* The supply node is vs, as in the level benches (note "Lane bring-up").
.include header.spice
.include cells.spice
.include zq_cal.sp

VS vs 0 {vdd}
Vmid mid 0 {vdd/2}

* DETECTOR BUS
* Each side is driven through the 40 kohm of a detector's two resistors, from vdd/2 + x/2 and
* vdd/2 - x/2. x steps from -20 mV to +20 mV by 2 mV every 32 ns, starting at 16 ns, and the run
* ends with the last step's swap-1 decision.
Bx xstep 0 v = {0.002*min(max(floor((time - 16n)/32n), 0), 20) - 0.020}
Bp drive_p 0 v = {vdd/2} + v(xstep)/2
Bn drive_n 0 v = {vdd/2} - v(xstep)/2
Rdp drive_p det_p 40k
Rdn drive_n det_n 40k

* STROBE AND SWAP
* Within each 32 ns step the comparator decides once with swap 0 and once with swap 1. The strobe is
* high for 8 ns, as one cycle of the logic clock, and swap changes 4 ns after a strobe falls.
Vstrobe strobe_src 0 pulse(0 {vdd} 10n 50p 50p 8n 16n)
Rstrobe strobe_src strobe 50
Vswap swap_src 0 pulse(0 {vdd} 38n 50p 50p 16n 32n)
Rswap swap_src swap 50

* CALIBRATION LEVEL WITH THE DETECTOR BUS SELECTED
Xzq zq 0 0 swap strobe vs det_p det_n vs vs vs vs vs vs 0 0 0 0 0 0 high vs 0 zq_cal
Rzq vs zq 200

* DELIBERATE OFFSET
* A leak on the comparator's + input, behind the chop switch, draws its input about 10 mV low through
* the bus resistance in both chop states. It stands for the strongarm's own offset.
Roffset xzq.inp 0 3.6meg

.control
set num_threads=1
save vs strobe swap high det_p det_n xstep xzq.inp xzq.inn
tran 50p 704n 0 1n
let half = v(vs)[0]/2

* DECISIONS
* high is read 7 ns after each strobe rise, just before the strobe falls, and above = high xor swap.
let steps = 21
let swap0_above = vector(21)
let swap1_above = vector(21)
let inputs = vector(21)
let k = 0
while k lt steps
  let at0 = 32n*k + 33n
  let at1 = at0 + 16n
  meas tran h0 find v(high) at=$&at0
  meas tran h1 find v(high) at=$&at1
  meas tran s0 find v(swap) at=$&at0
  meas tran s1 find v(swap) at=$&at1
  meas tran xin find v(xstep) at=$&at0
  if (s0 gt half) or (s1 lt half)
    echo "duty_chop: swap is not 0 then 1 within step $&k"
    quit 1
  end
  let swap0_above[k] = h0 gt half
  let swap1_above[k] = 1 - (h1 gt half)
  let inputs[k] = xin
  let k = k + 1
end

* THRESHOLDS
* The input at which each chop state first reads above, and the chopped threshold halfway between.
* A chopped decision is wrong only where both states agree against the input's sign.
let threshold0 = 1
let threshold1 = 1
let wrong_chopped = 0
let ties = 0
let k = 0
while k lt steps
  if (swap0_above[k] gt 0.5) and (threshold0 eq 1)
    let threshold0 = inputs[k]
  end
  if (swap1_above[k] gt 0.5) and (threshold1 eq 1)
    let threshold1 = inputs[k]
  end
  let agree = swap0_above[k] eq swap1_above[k]
  let ties = ties + (1 - agree)
  if agree and (abs(inputs[k]) gt 0.001)
    let wrong_chopped = wrong_chopped + ((swap0_above[k] gt 0.5) ne (inputs[k] gt 0))
  end
  let k = k + 1
end
if (threshold0 eq 1) or (threshold1 eq 1) or (inputs[0] ge 0) or (inputs[20] le 0)
  echo "duty_chop: a chop state never read above, or the input did not span zero"
  quit 1
end
let swap0_threshold_mv = 1e3*threshold0
let swap1_threshold_mv = 1e3*threshold1
let chopped_threshold_mv = 1e3*(threshold0 + threshold1)/2
let comparator_offset_mv = 1e3*(threshold0 - threshold1)/2
echo "swap0_threshold_mv = $&swap0_threshold_mv"
echo "swap1_threshold_mv = $&swap1_threshold_mv"
echo "comparator_offset_mv = $&comparator_offset_mv"
echo "chopped_threshold_mv = $&chopped_threshold_mv"
echo "chop_ties = $&ties"
echo "chop_wrong_decisions = $&wrong_chopped"
.endc
.end
