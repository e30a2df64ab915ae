# Duty loop on transistors

## Design

The bench `duty_loop` runs wphy_duty in Icarus through d_cosim, with one input vector and one output vector, as the ZQ bench does. The FSM's code drives the trim pins of one clock-pattern cursor_path on its 16-leg segment load through kit buffers, duty_det averages the path's outputs, and zq_cal's chopped comparator reads the detector bus with duty_on high. The logic clock is 125 MHz and settle is 3 cycles, so a code costs 10 cycles. The run stops 12 ns after done rises and reads the code from the trim pins and the duty of out over the last 8 ns.

ck1g comes from the cursor_path bench's own buffer. Behind the lane bench's kit clkbuf_8 the clock is high 51.8 % of the period at tt, the loop must cancel that as well, and the walk took more than four codes, which doubled the run.

## Design failures met

### Every clock edge counted twice

In the first runs the comparisons came 24 and 32 ns apart, where settle 5 asks for 56 ns, and the walk took codes 18 and 19 as below half after code 17 had tied, because the detector had not settled (run duty/loop_tt). The adc_bridge passes an input through the unknown state while it crosses between its two thresholds, and in Verilog 0 to x and x to 1 are both rising edges, so the FSM saw two clock edges for each one. The wrapper now takes an input as 1 only when it is 1, and the comparisons are 56 ns apart at settle 5, as in Icarus alone. The ZQ bench's wrapper read its inputs the same way and saw the same two edges (checked with its FSM in a bare d_cosim deck), so its settle was half the number it was given. It now reads them as the duty wrapper does: at tt the loop takes 612 ns instead of about half that, and lands on the same codes, pu 20 and pd 21, with 49.33 and 50.59 Ω (schematic legs, run me/zq_tt).

## Result

At tt the walk decided code 16 below half, code 17 a tie and code 18 above, and ended on code 17 after 276 ns. Out was then high 50.02 % of the period; against the ck1g edges the path's own duty error is +0.49 %, which cancels the buffer's ck1g, high 50.47 % of the period. The run costs 440 CPU seconds (cursor_path schematic without the wire loads that its drawn layout now carries, `signoff sim` of duty_loop at tt, run duty/loop4_tt).

On the extracted cursor_path the walk ends on code 17 again after 276 ns, with out high 49.61 % of the period (residual_duty_pct -0.39 %, row duty_loop_residual, ±0.5 %) and the path's own error +0.09 % against the ck1g edges, for 608 CPU seconds (`signoff run` of a configuration holding the two duty benches, run me/dutycfg).

## Nearer of two neighbouring codes

### What failed

The search ended on the floor of the mean of the highest code below half and the lowest code above, so two neighbouring bounds always kept the lower code. Next to code 16 a trim step is 0.86 % at tt and 1.51 % at ss (duty block runs), so a path at -0.80 % on code 16 stayed there although code 17 gives about +0.06 %. The residual could reach a whole step, against the ±0.5 % of row duty_loop_residual.

### Fix

Neighbouring bounds get one more chopped comparison. The trim alternates between the two codes on every logic clock cycle for the settle time, so the detector's RC average settles to the mean of their duties. A pair that reads above half keeps the lower code, one that reads below half keeps the upper code, and a tie keeps the lower one. A wider tie band still ends on its centre. The logic's README gives the rule and its cost (53 cells in wphy_duty).

The detector ripples about the pair's mean, most at each change of the trim. The trim therefore changes on the falling clock edge and the strobe stays on the rising edge, half a cycle after a change, where the ripple crosses zero. For a first-order detector the bias left there is about ΔV (T/2τ)² / 4, with ΔV the step between the two codes' readings and T = 8 ns. We evaluated it with `pair_ripple_v` of the model (tested against the model's own detector stepped in quarter periods) at the detector block runs' time constants:

| Corner | τ | Step next to code 16 | Bias at the strobe | Bias with the strobe on the changing edge |
|---|---|---|---|---|
| tt | 15.2 ns | 0.86 %, 31.7 mV | 0.53 mV, 0.014 % | 4.07 mV, 0.110 % |
| ss | 22.3 ns | 1.51 %, 64.7 mV | 0.51 mV, 0.012 % | 5.75 mV, 0.134 % |

On the changing edge the worst residual at tt would be 0.54 %. At the half cycle it is 0.44 % at tt and 0.77 % at ss. Note that half of the ss step is already over 0.5 %, so the nearer code alone cannot hold ±0.5 % at ss with the present trim steps.

On transistors the bench runs at settle 3, where the detector is still settling from the previous code towards the pair's mean at the strobes. In the first run of the new bench (run /work/runs/h_d1/loop_after_tt, nominal case) the reading at the two strobes was 4.94 and 2.06 mV below its mean over the 16 ns before, which is mostly that settling. The bench now takes a quarter of the second difference of the readings at the strobe and 8 and 16 ns before it, which removes the linear part of the settling. On a synthetic detector waveform with a 15 ns pole, 60 ns into a pair, it gave 0.54 mV where 0.55 mV is expected (deck in run /work/runs/h_d1/ctltest).

### Cases

- The logic bench's case duty_nearer_code_ss shifts eight lanes and the clock path over the ss steps so that each walk ends between neighbours, with the nearer code above on some and below on others (lane 4 at -0.80 % on code 16 and +0.71 % on code 17). Every path must end on the nearer code. At ss the worst of them is left at 0.71 %, half a step.
- The logic bench's case duty_timeout_in_pair lets the time-out fall inside a pair and checks that lane 0's trim stays put afterwards. In the first version of the logic the time-out did not end the pair, so wphy_duty's code kept alternating after the fail (Icarus test of wphy_duty alone in run /work/runs/h_d1/iv). The time-out now clears it. The case passes on both versions, because the byte shows the search's code only while the search is busy, so the fault mattered only where wphy_duty stands alone, as in this bench.
- The bench duty_loop runs two cases at tt side by side: nominal, as before, and low, whose ck1g source is held high 4.5 ps less, so the path starts near -0.8 % on code 16. Run one after the other, the two cases took more than the bench's 30 minutes on a loaded machine (run /work/runs/h_d1/loop_after_tt was stopped during case low). The row reads the residual of larger size. A first try held the source high 4.6 ps longer and moved the path the other way, to -1.76 % on code 16, because out is high while ck1g is low (run /work/runs/h_d1/loop_final_tt).

### Results

Closed loop on transistors at tt (cursor_path extracted, the other blocks schematic, settle 3):

| Case, run | Codes decided | Code 16 | End | Residual | CPU |
|---|---|---|---|---|---|
| nominal, before (run /work/runs/h_d1/loop_before_tt) | 16 below, 17 below, 18 above | | 17, floor of 17 and 18 | -0.31 % | 673 s |
| nominal, after (run /work/runs/h_d1/loop_final2_tt) | 16 below, 17 below, 18 above, pair 17 and 18 above | -1.25 % | 17 | -0.31 % | 1,332 s |
| low at -1.76 % on code 16 (run /work/runs/h_d1/loop_final_tt) | 16 below, 17 below, 18 tie, 19 above | -1.756 % | 18, centre of 17 to 19 | +0.05 % | 1,343 s |
| low, after (run /work/runs/h_d1/loop_final2_tt) | 16 below, 17 tie, 18 above | -0.767 % | 17, centre of 16 to 18 | +0.18 % | 1,027 s |

The two cases ran side by side, 2,360 CPU s together in the final run. The script of the before run stopped after ngspice had finished, because the bench was edited while it ran, so its figures are read from its ngspice log.

In case low code 17 tied, so the walk ended on the centre of the tie band and took no pair. The earlier rule would have ended there too, and the case shows the residual within ±0.5 % from -0.77 %, not the pair itself. The pair ran on transistors in the nominal case, which ends on the nearer code 17 as before.

In the nominal case (run /work/runs/h_d1/loop_final2_tt) the pair's strobes read the detector 1.69 and 2.06 mV below the pair's mean (second difference), against 0.53 mV for the first-order model. That is about 0.05 % of duty, and with it the worst residual at tt would be about 0.49 %. We have not separated the causes. The detector has a second pole and the trim reaches the path through kit buffers, and either moves the ripple's zero crossing away from the half cycle.

The logic bench on the synthetic tables (model, runs /work/runs/h_d1/logic_before and /work/runs/h_d1/logic_final2):

| Figure | Before | After |
|---|---|---|
| cases, failures | 23, 0 | 25, 0 |
| nominal duty step, clock step (cycles) | 5,912, 29,840 | 7,118, 7,460 |
| worst lane's duty after its trim | -0.465 % | -0.235 % |
| trained phase code | 15 | 14 |

The byte on the model (bench model, block runs of the schematic with the extracted cursor_path; runs /work/runs/stateye_model_tt and _ss before, /work/runs/h_d1/model_after_tt and _ss after):

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| timing_margin_ui | 0.2700 | 0.3246 | 0.3132 | 0.3132 |
| main trims, lanes 0 to 7 | 18 18 18 18 14 17 18 19 | the same | 16 16 16 17 13 16 17 17 | 17 17 17 17 13 16 17 17 |
| clock trim, phase code | 25, 15 | 25, 15 | 21, 13 | 21, 13 |

At tt no trim changed. Training took 6,784 fewer cycles and ended with a clock skew of 0 instead of -1 half codes, so the model's noise and jitter fell on other bits. Lane 3 then chose post 3 instead of 2, and the worst lane's margin rose from 0.270 to 0.325 UI. That comes from a different training run, not from the duty trims, and we do not take it as a repair of the timing margin at tt.

At ss lanes 0 to 2 moved from 16 to 17, the nearer code in the detector's reading, and the margin stayed at 0.3132 UI. Their TX duty in the model rose from 0.37, 0.29 and -0.04 % to 1.88, 1.80 and 1.47 %, because the model's duty block run gives the detector an offset of -54 mV at ss (-62 mV at tt), about 1.3 % of duty, which the loop then trims in. The duty_det bench at the product's state measures -8.05 mV at ss and -0.56 mV at tt, so the block run's offset must be checked before these residuals are believed.
