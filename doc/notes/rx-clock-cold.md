# Clock receiver at the cold slow crossing

The redesign below is a record of three attempts, and it is not in `cells/clk_rx.sp`. It toggles at the cold crossing, but with it clock_duty_mismatch misses (-1.03 to +1.04 % against ±1 %, where the present receiver gives -0.94 to +0.96 %), and it adds 60 to 210 ps of delay, so the product keeps the present receiver and the crossing stays open (`crossed_clk_rx_cold` in `signoff/pending`). The next step is a longer pfet mirror, or one at a higher overdrive, to cut the mismatch term that the table at the end names.

The redesigned clk_rx has a new amplifier in each path. It is an nfet pair with a pfet mirror load beside a pfet pair with an nfet mirror load, both driving the same output (`amp_a`, `amp_b`). Either half alone carries the clock, so the receiver no longer needs both pairs on at once. The tails are mirrored at a ratio of five from two shared reference branches, each a diode with a high-poly resistor to the opposite rail. The conversion inverters, pre-drivers, output drivers and their coupling pairs are unchanged, as are the ports.

| Devices | Type | W / L (µm) | Reason |
|---|---|---|---|
| nfet pairs | nfet_01v8_lvt | 36 / 0.25, nf=12 | conduct from 0.9 V up at ss_cold |
| pfet pairs | pfet_01v8_lvt | 48 / 0.35, nf=12 | conduct from 0.9 V down at ss_cold |
| pfet mirrors | pfet_01v8_lvt | 12 / 0.75, nf=2 | keep the nfet pair saturated at 1.2 V |
| nfet mirrors | nfet_01v8_lvt | 8 / 1, nf=2 | keep the pfet pair saturated at 0.6 V |
| tails | nfet_01v8, pfet_01v8 | 20 / 0.5, 40 / 0.5 | five times their references |
| references | nfet_01v8, pfet_01v8 | 4 / 0.5, 8 / 0.5 | with res_high_po w=0.35, l=22 and l=20 |

L=0.35 is the shortest length that the kit allows for pfet_01v8_lvt.

## Cause

The old amplifiers were self-biased complementary stages, in which the pfet tail, the pfet pair, the nfet pair and the nfet tail carry one current in series. They need about Vtn + |Vtp| plus two tail drops below vdd. At ss, 1.71 V and -40 °C, a 3 µm device biased at 0.9 V has a Vt of 0.81 V (nfet_01v8) and 0.91 V (pfet_01v8), so the sum is above the supply. The stack starves, `amp_a` stays between 1.00 and 1.24 V, and the converter (trip point near 0.72 V) never toggles. The same operating point gives 0.68 V for nfet_01v8_lvt and 0.55 V for pfet_01v8_lvt (at L=0.35).

With the halves in parallel, each needs only its own headroom. The nfet half needs the common mode above one Vgs and one tail drop, and the pfet half needs it below vdd less one Vsg and one tail drop. With lvt pairs the two windows overlap around vdd/2 at ss_cold. Regular-Vt pairs would leave a band near 0.9 V where neither half conducts.

## Bench

The redesign's bench sweeps the input common mode over 0.6, 0.75, 0.9, 1.05 and 1.2 V at 0.3 V and 1 V amplitude. It then repeats the sweep at -40 °C and the run's own supply, and prints that pass under its own names (duty_error_cold_pct, skew_cold_ps, delay_max_cold_ps, delay_min_cold_ps, edge_cold_ps, current_cold_ua, cin_cold_ff). A row clock_duty_cold would hold duty_error_cold_pct to ±1 % at corners = ["ss"], where the second pass is the ss_cold crossing. At ff the second pass repeats the first, since ff already runs at -40 °C.

Two ngspice details matter here:

- The temperature is set with `option temp=-40` after each reset, because reset restores the corner's `.temp`.
- Every vector is created in the const plot at the start of the control section. A vector first made after a tran belongs to that tran's plot and is lost to the final print.

The bench runs 20 transients, five to ten minutes a corner on one core.

## Results

All figures are from the schematic, and every run folder named here is under /work/runs/clkrx. "Before" is the old receiver on the new sweep (runs old_full_tt, old_full_ss, old_full_ff, which load the old subcircuit under another name). "After" is attempt 3 (runs final_tt, final_ss, final_ff). The ss_cold figures come from the second pass of the ss runs. Delay runs from the input zero crossing to the `clk` crossing. Duty error, edge, current and input capacitance are the worst case of the sweep.

| Corner | Duty error (%) | Delay at 0.9 V (ps) | Delay, whole sweep (ps) | Edge, 20 to 80 % (ps) | Supply current (µA) | Input capacitance (fF) |
|---|---|---|---|---|---|---|
| tt, before | -0.28 | 240 to 246 | 240 to 546 | 41.4 | 864 | 159 |
| tt, after | -0.40 | 361 to 398 | 356 to 488 | 44.3 | 1365 | 238 |
| ss, before | +0.37 | 290 to 306 | 290 to 598 | 45.2 | 835 | 155 |
| ss, after | +0.54 | 494 to 518 | 491 to 562 | 50.3 | 1148 | 215 |
| ff, before | -0.38 | 191 | 191 to 500 | 33.4 | 972 | 161 |
| ff, after | -0.47 | 252 to 288 | 240 to 400 | 39.3 | 1632 | 285 |
| ss_cold, before | -0.92 where it toggles | 508 at 1 V only | 504 to 722 where it toggles | not printed | not printed | not printed |
| ss_cold, after | -0.72 | 489 to 525 | 489 to 615 | 48.7 | 1018 | 187 |

The old run at ss stopped at its cold pass and printed no totals, so its edge and input capacitance are from the old bench (0.86 and 0.95 V, run base_corners). The same run gives the old receiver 241 to 257 ps of delay at tt over those two common modes.

| Corner | Common mode that toggles, before | After |
|---|---|---|
| tt | 0.6 to 1.2 V at both amplitudes | 0.6 to 1.2 V at both amplitudes |
| ss | 0.6 to 1.2 V at both amplitudes | 0.6 to 1.2 V at both amplitudes |
| ff | 0.6 to 1.2 V at both amplitudes | 0.6 to 1.2 V at both amplitudes |
| ss_cold | 0.75 V alone at 0.3 V, 0.6 to 1.2 V at 1 V | 0.6 to 1.2 V at both amplitudes |

The worst duty error at every corner now falls at an end of the common-mode range. At 0.9 V it stays within ±0.3 % at tt, ss and ff, and reaches -0.58 % at ss_cold. The delay at 0.9 V grows by 60 to 210 ps, but its change with temperature at a given process is small (398 to 385 ps at tt, 518 to 525 ps at ss, from the two passes), and the worst delay over the sweep falls at tt, ss and ff.

## Attempts

The first two attempts were checked with a scratch copy of the bench limited to 0.6, 0.9 and 1.2 V at 0.3 V amplitude.

| Attempt | Change | Cold crossing | clock_duty_mismatch, mean ±3 sigma | Runs |
|---|---|---|---|---|
| 1 | parallel halves, pairs 18 / 0.15 (nfet lvt) and 16 / 0.35 (pfet lvt), regular-Vt mirrors 4 / 0.5 and 2 / 0.5, tails at about half the final current | stops at 1.2 V, +2.0 % at ss and 1.2 V | not run | q1_ss, q1_ff |
| 2 | lvt mirrors 8 / 0.5 and 4 / 0.5, tails 1.5 times stronger | -0.39 to -0.68 %, 389 to 538 ps | -1.21 to +1.19 % (sigma 0.40 %), missed | q2_ss, q2_mc |
| 3 | pairs 36 / 0.25 and 48 / 0.35, mirrors 12 / 0.75 and 8 / 1, tails about a third stronger again | -0.30 to -0.72 %, 489 to 615 ps | -1.03 to +1.04 % (sigma 0.345 %), missed | final_ss, q3_mc |

In attempt 1 the regular-Vt pfet mirror dropped about a volt at ss, so the nfet pair went into triode at high common mode. lvt mirrors fixed that, but the lvt devices carry more threshold spread than the regular ones (the kit's Avt is 5.5 against 3.4 mV µm for the nfet and 10.9 against 5.9 mV µm for the pfet). The old receiver had a sigma of 0.32 % at the same seeds.

## Mismatch sensitivity

To find the spread, a 10 mV source was placed in series with one gate of amplifier A at a time (tt, 0.9 V, 0.3 V amplitude, no mismatch, attempt 3 sizes, deck and log in scratch/sens.sp and scratch/sens.log).

| Device | Duty shift for 10 mV | Vt sigma | Duty sigma |
|---|---|---|---|
| pair_n2 | -0.135 % | 1.8 mV | 0.025 % |
| pair_p2 | -0.106 % | 2.7 mV | 0.028 % |
| load_p2 | -0.265 % | 3.6 mV | 0.096 % |
| load_n2 | -0.219 % | 1.9 mV | 0.042 % |
| convert_a_n | +0.120 % | 5.0 mV | 0.060 % |
| convert_a_p | +0.110 % | 6.2 mV | 0.068 % |

The pfet mirror is now the largest single term, ahead of the converter inverters. Its share falls with its length at a fixed overdrive, or with a higher overdrive at a fixed area, for which the headroom at 1.2 V leaves some room. Either slows the mirror pole, which sets much of the added delay.

## Status

- clock_duty and clock_duty_cold are met at every corner from 0.6 to 1.2 V.
- clock_duty_mismatch is missed by 4 % of its limit after three attempts. The old receiver met it with 4 % to spare.
- The delay at 0.9 V has grown by 60 to 210 ps, the supply current by 0.3 to 0.66 mA and the input capacitance by 60 to 125 fF. The mirror-loaded halves slew their output with the tail current alone. The trained phase codes will move, and the lane must be rerun.
- rx-design.md still describes the old amplifier and its figures.
