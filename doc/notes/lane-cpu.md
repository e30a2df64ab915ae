# CPU of the transistor lane

The lane benches end with one ngspice run of the whole slice on transistors: `benches/lane.sp` for 168 ns (320 bits) in long mode and `benches/lane_short.sp` for 80 ns (144 bits) in short mode, both with a 10 ps maximum step and KLU. The deck holds 1,088 MOS, the four-pair ladder of 5,775 elements and the bench sources, 13,362 equations in all. Its CPU time is printed by `benches/lane.sh` as `cpu_transistor_s`. Only the simulator's settings were changed to cut it. No cell, level, channel, device or size was touched.

Every run here shared the machine's eight cores with other simulations, at a load average of about 12 during the baseline benches and 11 to 20 during the later runs. CPU seconds therefore carry a spread of some percent, and the counts of iterations and time points are the firmer figures.

## Where the time goes

A 25 ns copy of the tt deck of run `base_tt`, with `rusage all` after the run, was run through ngspice outside the bench (run `prof/tt_base_25n`).

| item | figure |
|---|---|
| CPU, user plus system | 325 s |
| netlist loading, parsing and subcircuit expansion | 11.5 s |
| operating point | 76 iterations, about 6 s |
| transient | 4,477 time points (3,996 accepted, 481 rejected), 16,182 iterations |
| device evaluation (load) | 274 s, 72 % of the transient |
| factorisation | 40.6 s, 11 % |
| solution | 12.0 s, 3 % |
| truncation error check | 23.9 s, 6 % |

The rusage times are elapsed seconds (379 s of transient against 325 s of CPU on the shared machine), so their shares are what counts. Device evaluation dominates, at about 17 ms of elapsed time an iteration, and each time point takes 3.6 iterations on average. The operating point is under 2 % of this copy and under 0.5 % of a whole long run. The 12 ns that the measurement skips are 7 % of the long run. They carry the power-up ramp and the channel's slow branches (note "Lane bring-up", section "Operating point and the channel's slow branches") and were left as they are.

The time step, not the device count, is where the transient spends more than it needs to. The 3,996 accepted steps average 6.3 ps against the 10 ps maximum:

| step | steps |
|---|---|
| 10 ps | 1,244 |
| 5 to 10 ps | 1,211 |
| 2 to 5 ps | 856 |
| under 2 ps | 684 |

The short steps gather in the 20 ps after the corners of the bench clocks (0, 50, 500 and 550 ps in every nanosecond, and the same set shifted by the forwarded clock's phase delay) and of the aggressor streams. ngspice treats every corner of a PULSE or PWL source as a breakpoint, and after each one it restarts at first order with a step of a tenth of the previous step, which then at most doubles per step. The bench clocks alone place 11 breakpoints in every nanosecond, so about a quarter of the time points are spent climbing back to the maximum step.

## Attempts

Each setting was first added to the `.options klu` line of the 25 ns copy at tt. The waveform change is that of vdiff against `prof/tt_base_25n` from 5 ns on, with the shift of its zero crossings.

| run | added to `.options klu` | CPU | iterations | time points | vdiff rms / max | crossing shift, max |
|---|---|---|---|---|---|---|
| `prof/tt_base_25n` | nothing | 325 s | 16,182 | 4,477 | | |
| `prof/tt_bypass_25n` | `bypass=1` | 286 s | 16,154 | 4,451 | 0.07 / 0.55 mV | 0.11 ps |
| `prof/tt_abstol_25n` | `abstol=1e-10 vntol=1e-5` | 290 s | 15,615 | 4,446 | 0.04 / 0.43 mV | 0.05 ps |
| `prof/tt_minbreak_25n` | `minbreak=10p` | 250 s | 12,730 | 3,342 | 0.58 / 2.34 mV | 0.86 ps |

1. **Device bypass.** Devices whose terminal voltages and currents have not moved beyond the tolerances keep their last evaluation. The same iterations cost 19 % less device evaluation, 12 % less CPU in all, and the waveform did not move.
2. **Absolute tolerances.** `abstol` from 1 pA to 100 pA and `vntol` from 1 µV to 10 µV took 3.5 % of the iterations away. The CPU figure of this run is mostly the machine's spread, because its device evaluation time rose while its iterations fell. Both tolerances also let bypass skip more devices near 0 V.
3. **Breakpoints nearer than the maximum step dropped.** ngspice discards every breakpoint within `minbreak` of the present time point. At `minbreak` equal to the 10 ps maximum step no source corner can force a step any more, and the sources are evaluated exactly at every time point, so a corner is only cut by up to one step. With this setting 1,806 of 2,946 steps ran at the maximum, the time points fell by 25 % and the iterations by 21 %. It moves the waveform more than the others. The aggressor streams drive the channel through 50 Ω without a buffer, so their cut corners are the likely cause, which was not checked separately.

None of the three alone reaches a third, so all three were put together (candidate `c1`: `.options klu bypass=1 abstol=1e-10 vntol=1e-5 minbreak=10p`, the `.tran` line unchanged). It was first rerun as a deck alone in each finished baseline run folder, with the same stimulus and codes and the same `build/bin/lane_measure` command line that `benches/lane.sh` uses (runs `reruns/tt_c1`, `reruns/ss_c1`, `reruns/ff_c1`), and then through the whole bench at every corner in long mode and at tt in short mode (runs `cand_tt`, `cand_ss`, `cand_ff`, `cand_short_tt`). The baselines are the unchanged bench at the same commit (runs `base_tt`, `base_ss`, `base_ff`, `base_short_tt`). Training found the same codes, aggressor delay and stimulus in every candidate run as in its baseline, and each long candidate bench gave exactly the eye of its deck-only rerun.

| corner, mode | eye height, baseline → candidate | eye width | errors | CPU, baseline → candidate | CPU saved |
|---|---|---|---|---|---|
| tt, long | 401.74 → 401.27 mV (−0.47) | 0.4899 → 0.4898 UI (−0.0001) | 0 / 308, 0 / 308 | 1,844 → 1,238 s | 32.9 % |
| ss, long | 438.44 → 439.14 mV (+0.70) | 0.5263 → 0.5274 UI (+0.0011) | 0 / 308, 0 / 308 | 1,879 → 1,274 s | 32.2 % |
| ff, long | 461.30 → 462.16 mV (+0.86) | 0.6000 → 0.6027 UI (+0.0027) | 0 / 306, 0 / 306 | 2,056 → 1,463 s | 28.9 % |
| tt, short | 708.05 → 707.81 mV (−0.24) | 0.7558 → 0.7575 UI (+0.0017) | 0 / 130, 0 / 130 | 939 → 633 s | 32.6 % |

The deck-only reruns took 1,199 s at tt, 1,275 s at ss and 1,441 s at ff. Over the whole long run at tt the candidate needed 17,790 accepted and 1,062 rejected time points and 74,199 iterations. At ss it needed 19,182 and 2,007 points and 75,522 iterations, and at ff 20,306 and 3,254 points and 90,583 iterations. The ff deck has the most rejected points, and the ff lane gains least.

The other rows that the lane prints moved as little: energy by under 0.004 pJ/bit, the model's eye errors by under 0.5 percentage points, and the aggressor alignment by under 0.5 ps.

Because the baselines and the candidates ran at different loads, both settings were also run side by side on the same 40 ns copy of the ff deck (runs `reruns/ff_base_pair40` and `reruns/ff_c1_pair40`). The baseline took 507 s and the candidate 339 s, 33 % less, with 26,987 against 22,178 iterations, 7,292 against 5,836 time points and 355 s against 227 s of device evaluation. An earlier full-length pair at ff (`reruns/ff_base_pair_killed`, `reruns/ff_c1_pair_killed`) was stopped before it finished and gave no figures.

## Result

The candidate is accepted. It moves the eye by under 1 mV and under 0.005 UI at every corner in long mode and at tt in short mode, and it makes no error. The largest moves are at ff, 0.86 mV and 0.0027 UI, both toward a larger eye. Against the baseline benches the saving is 29 to 33 %, just under a third, with the candidate benches run on a busier machine than the baselines. Side by side at the same load at ff, the corner that gains least, it is 33 %.

Settings not tried, and why:

- **A larger maximum step.** A 20 ps maximum step moved the tt eye by 2.4 mV (note "Lane bring-up", section "Operating point and the channel's slow branches"), and larger steps moved the edges block run's crossings by 5 to 10 ps (note "CPU of the edges block run"). `minbreak` must also stay equal to the maximum step, or breakpoints come back in part.
- **Looser truncation tolerance (`trtol`) or Gear integration.** With `minbreak`, 61 % of the steps already run at the maximum step, so the truncation error limits little, and Gear's damping acts on exactly the edges that set the eye.
- **A looser `reltol`.** It loosens the Newton and the truncation tests together. With 0.86 mV of the 1 mV already used at ff, no margin was left for it.
- **The operating point.** It is under 0.5 % of the run.

What is left is device evaluation at 3.6 to 3.9 iterations a time point. Fewer devices switching for the whole run, or a lane that needs fewer bits, would take more off, and both are changes to the bench and not to the simulator.
