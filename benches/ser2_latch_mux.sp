ser2_latch_mux setup, hold, clock to output and pin capacitance at 250 MHz

vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 0 50p 50p 1950p 4n)

* DATA EDGE MOVED 5 PS A CYCLE
* In cycle k the data edge comes 200 - 5k ps before the ck fall, from 200 ps before it to
* 50 ps after it. Both inputs take the same data, so each cycle checks both paths. Cycle 0
* only sets the latches.
vd dsweep 0 pwl(0 0 1800p 0 1850p {vdd} 5805p {vdd} 5855p 0 9810p 0 9860p {vdd} 13815p {vdd} 13865p 0 17820p 0 17870p {vdd} 21825p {vdd} 21875p 0 25830p 0 25880p {vdd} 29835p {vdd} 29885p 0 33840p 0 33890p {vdd} 37845p {vdd} 37895p 0 41850p 0 41900p {vdd} 45855p {vdd} 45905p 0 49860p 0 49910p {vdd} 53865p {vdd} 53915p 0 57870p 0 57920p {vdd} 61875p {vdd} 61925p 0 65880p 0 65930p {vdd} 69885p {vdd} 69935p 0 73890p 0 73940p {vdd} 77895p {vdd} 77945p 0 81900p 0 81950p {vdd} 85905p {vdd} 85955p 0 89910p 0 89960p {vdd} 93915p {vdd} 93965p 0 97920p 0 97970p {vdd} 101925p {vdd} 101975p 0 105930p 0 105980p {vdd} 109935p {vdd} 109985p 0 113940p 0 113990p {vdd} 117945p {vdd} 117995p 0 121950p 0 122000p {vdd} 125955p {vdd} 126005p 0 129960p 0 130010p {vdd} 133965p {vdd} 134015p 0 137970p 0 138020p {vdd} 141975p {vdd} 142025p 0 145980p 0 146030p {vdd} 149985p {vdd} 150035p 0 153990p 0 154040p {vdd} 157995p {vdd} 158045p 0 162000p 0 162050p {vdd} 166005p {vdd} 166055p 0 170010p 0 170060p {vdd} 174015p {vdd} 174065p 0 178020p 0 178070p {vdd} 182025p {vdd} 182075p 0 186030p 0 186080p {vdd} 190035p {vdd} 190085p 0 194040p 0 194090p {vdd} 198045p {vdd} 198095p 0 202050p 0 202100p {vdd})
xsweep dsweep dsweep ck qsweep vdd 0 ser2_latch_mux
csweep qsweep 0 5f

* PIN CAPACITANCE AND CLOCK TO OUTPUT
* d0 is high from 1 ns on and d1 low, so q rises after each ck fall and falls after each rise.
vcd cdsrc 0 pulse(0 {vdd} 1n 50p 50p 10n 20n)
vck2 cksrc 0 pulse(0 {vdd} 0 50p 50p 1950p 4n)
vmd cdsrc cd 0
vmk cksrc ckc 0
xcap cd 0 ckc qc vdd 0 ser2_latch_mux
cc qc 0 5f

.control
set num_threads=1
tran 1p 208n 0 5p
linearize v(qsweep) v(qc) v(vdd) i(vmd) i(vmk)
let supply = mean(v(vdd))
let half = supply/2
let dt = time[1] - time[0]

* WINDOW FROM THE SWEEP
* d0 is read in the ck low half after the fall, d1 in the high half after the next rise.
* Setup is the last lead before a first miss, hold the first lag after the last catch.
let setup_ps = 0
let hold_ps = 0
let caught_all = 1
let cycle = 1
while cycle lt 51
  let fall = 2025p + 4n*cycle
  let newer = 1 - (cycle - 2*floor(cycle/2))
  let low_half = floor((fall + 1n - time[0])/dt + 0.5)
  let high_half = floor((fall + 3n - time[0])/dt + 0.5)
  let caught = ((v(qsweep)[low_half] gt half) eq newer)*((v(qsweep)[high_half] gt half) eq newer)
  let caught_all = caught_all*caught
  if caught_all gt 0
    let setup_ps = 200 - 5*cycle
  end
  if caught gt 0
    let hold_ps = -200 + 5*cycle + 5
  end
  let cycle = cycle + 1
end

* CLOCK TO OUTPUT
let first = floor((6025p - time[0])/dt)
let last = floor((7400p - time[0])/dt)
let x = v(qc)[first,last]
let tq = time[first,last]
let up = (x[0,length(x)-2] lt half)*(x[1,length(x)-1] ge half)
let clk_to_q_fall_ps = 1e12*(mean(tq[1,length(x)-1]*up)/mean(up) - 6025p)
let first = floor((8025p - time[0])/dt)
let last = floor((9400p - time[0])/dt)
let x = v(qc)[first,last]
let tq = time[first,last]
let down = (x[0,length(x)-2] ge half)*(x[1,length(x)-1] lt half)
let clk_to_q_rise_ps = 1e12*(mean(tq[1,length(x)-1]*down)/mean(down) - 8025p)

* CHARGE PER RISING EDGE
let first = floor((0.95n - time[0])/dt)
let last = floor((1.4n - time[0])/dt)
let d_cap_ff = 1e15*mean(i(vmd)[first,last])*(last - first + 1)*dt/supply
let first = floor((3.95n - time[0])/dt)
let last = floor((4.6n - time[0])/dt)
let ck_cap_ff = 1e15*mean(i(vmk)[first,last])*(last - first + 1)*dt/supply

print setup_ps hold_ps clk_to_q_fall_ps clk_to_q_rise_ps d_cap_ff ck_cap_ff
.endc
.end
