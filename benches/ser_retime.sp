ffe_retime cursor taps, setup, hold and pin capacitance at 1 GHz

vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 0 50p 50p 450p 1n)

* TAPS FROM TWO PRBS STREAMS
* ev and od change 150 ps after each ck rise, as the 4:2 outputs do.
vev ev 0 pwl(0 {vdd} 3150p {vdd} 3200p 0 6150p 0 6200p {vdd} 7150p {vdd} 7200p 0 9150p 0 9200p {vdd} 10150p {vdd} 10200p 0 12150p 0 12200p {vdd} 14150p {vdd} 14200p 0 15150p 0 15200p {vdd} 17150p {vdd} 17200p 0 18150p 0 18200p {vdd} 19150p {vdd} 19200p 0 20150p 0 20200p {vdd} 22150p {vdd} 22200p 0 23150p 0 23200p {vdd} 27150p {vdd} 27200p 0 28150p 0 28200p {vdd} 30150p {vdd} 30200p 0 33150p 0 33200p {vdd} 35150p {vdd} 35200p 0 36150p 0 36200p {vdd} 37150p {vdd} 37200p 0 39150p 0 39200p {vdd} 40150p {vdd} 40200p 0 41150p 0 41200p {vdd} 44150p {vdd} 44200p 0 45150p 0 45200p {vdd} 48150p {vdd} 48200p 0 50150p 0 50200p {vdd} 52150p {vdd} 52200p 0 54150p 0 54200p {vdd} 55150p {vdd} 55200p 0 56150p 0 56200p {vdd} 57150p {vdd} 57200p 0 58150p 0 58200p {vdd} 59150p {vdd} 59200p 0 60150p 0 60200p {vdd})
vod od 0 pwl(0 {vdd} 3150p {vdd} 3200p 0 9150p 0 9200p {vdd} 10150p {vdd} 10200p 0 15150p 0 15200p {vdd} 17150p {vdd} 17200p 0 21150p 0 21200p {vdd} 22150p {vdd} 22200p 0 23150p 0 23200p {vdd} 24150p {vdd} 24200p 0 27150p 0 27200p {vdd} 31150p {vdd} 31200p 0 33150p 0 33200p {vdd} 34150p {vdd} 34200p 0 37150p 0 37200p {vdd} 38150p {vdd} 38200p 0 39150p 0 39200p {vdd} 41150p {vdd} 41200p 0 43150p 0 43200p {vdd} 46150p {vdd} 46200p 0 47150p 0 47200p {vdd} 48150p {vdd} 48200p 0 49150p 0 49200p {vdd} 50150p {vdd} 50200p 0 52150p 0 52200p {vdd} 57150p {vdd} 57200p 0 58150p 0 58200p {vdd} 59150p {vdd} 59200p 0 63150p 0 63200p {vdd})
xtaps ev od ck e_pre o_pre e_main o_main e_post o_post vdd 0 ffe_retime
ce1 e_pre 0 8f
ce2 o_pre 0 8f
ce3 e_main 0 8f
ce4 o_main 0 8f
ce5 e_post 0 8f
ce6 o_post 0 8f

* DATA EDGE MOVED 5 PS A CYCLE
* In cycle k the edge on both inputs comes 120 - 5k ps before the ck fall. Cycle 0 only
* sets the latches.
vd dsweep 0 pwl(0 0 2380p 0 2430p {vdd} 3385p {vdd} 3435p 0 4390p 0 4440p {vdd} 5395p {vdd} 5445p 0 6400p 0 6450p {vdd} 7405p {vdd} 7455p 0 8410p 0 8460p {vdd} 9415p {vdd} 9465p 0 10420p 0 10470p {vdd} 11425p {vdd} 11475p 0 12430p 0 12480p {vdd} 13435p {vdd} 13485p 0 14440p 0 14490p {vdd} 15445p {vdd} 15495p 0 16450p 0 16500p {vdd} 17455p {vdd} 17505p 0 18460p 0 18510p {vdd} 19465p {vdd} 19515p 0 20470p 0 20520p {vdd} 21475p {vdd} 21525p 0 22480p 0 22530p {vdd} 23485p {vdd} 23535p 0 24490p 0 24540p {vdd} 25495p {vdd} 25545p 0 26500p 0 26550p {vdd} 27505p {vdd} 27555p 0 28510p 0 28560p {vdd} 29515p {vdd} 29565p 0 30520p 0 30570p {vdd} 31525p {vdd} 31575p 0 32530p 0 32580p {vdd} 33535p {vdd} 33585p 0 34540p 0 34590p {vdd} 35545p {vdd} 35595p 0 36550p 0 36600p {vdd} 37555p {vdd} 37605p 0 38560p 0 38610p {vdd} 39565p {vdd} 39615p 0 40570p 0 40620p {vdd} 41575p {vdd} 41625p 0 42580p 0 42630p {vdd})
xsweep dsweep dsweep ck sweep_e_pre sweep_o_pre sweep_e_main sweep_o_main sweep_e_post sweep_o_post vdd 0 ffe_retime

* PIN CAPACITANCE
vcd cdsrc 0 pulse(0 {vdd} 20.2n 50p 50p 10n 40n)
vck2 cksrc 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
vmd cdsrc cd 0
vmk cksrc ckc 0
xcap cd 0 ckc c1 c2 c3 c4 c5 c6 vdd 0 ffe_retime

.control
set num_threads=1
tran 1p 44n 0 5p
linearize v(vdd) v(e_pre) v(o_pre) v(e_main) v(o_main) v(e_post) v(o_post) v(sweep_e_pre) v(sweep_o_pre) i(vmd) i(vmk)
let supply = mean(v(vdd))
let half = supply/2
let dt = time[1] - time[0]

* TAP CHECK
* Even bit k sits in ck cycle k. Each tap is read in the half cycle its cursor mux shows it.
compose even_bits values 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1
compose odd_bits values 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1
let ffe_errors = 0
let cycle = 1
while cycle lt 40
  let ffe_errors = ffe_errors + abs((v(e_pre)[floor((cycle*1n + 0.75n - time[0])/dt)] gt half) - even_bits[cycle])
  let ffe_errors = ffe_errors + abs((v(o_pre)[floor((cycle*1n + 1.25n - time[0])/dt)] gt half) - odd_bits[cycle])
  let ffe_errors = ffe_errors + abs((v(o_main)[floor((cycle*1n + 1.25n - time[0])/dt)] gt half) - even_bits[cycle])
  let ffe_errors = ffe_errors + abs((v(e_main)[floor((cycle*1n + 1.75n - time[0])/dt)] gt half) - odd_bits[cycle])
  let ffe_errors = ffe_errors + abs((v(e_post)[floor((cycle*1n + 1.75n - time[0])/dt)] gt half) - even_bits[cycle])
  let ffe_errors = ffe_errors + abs((v(o_post)[floor((cycle*1n + 2.25n - time[0])/dt)] gt half) - odd_bits[cycle])
  let cycle = cycle + 1
end

* WINDOW OF THE FIRST LATCHES
* e_pre is read while ck is low after the fall, o_pre in the next low half.
let setup_ps = 0
let hold_ps = 0
let caught_all = 1
let cycle = 1
while cycle lt 41
  let fall = 2525p + 1n*cycle
  let newer = 1 - (cycle - 2*floor(cycle/2))
  let first_read = floor((fall + 250p - time[0])/dt + 0.5)
  let second_read = floor((fall + 750p - time[0])/dt + 0.5)
  let caught = ((v(sweep_e_pre)[first_read] gt half) eq newer)*((v(sweep_o_pre)[second_read] gt half) eq newer)
  let caught_all = caught_all*caught
  if caught_all gt 0
    let setup_ps = 120 - 5*cycle
  end
  if caught gt 0
    let hold_ps = -120 + 5*cycle + 5
  end
  let cycle = cycle + 1
end

* CHARGE PER RISING EDGE
let first = floor((20.15n - time[0])/dt)
let last = floor((20.45n - time[0])/dt)
let d_cap_ff = 1e15*mean(i(vmd)[first,last])*(last - first + 1)*dt/supply
let first = floor((29.95n - time[0])/dt)
let last = floor((30.4n - time[0])/dt)
let ck_cap_ff = 1e15*mean(i(vmk)[first,last])*(last - first + 1)*dt/supply

print ffe_errors setup_ps hold_ps d_cap_ff ck_cap_ff
.endc
.end
