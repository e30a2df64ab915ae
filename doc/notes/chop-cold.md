# Chop switch at the cold crossing

`chop_switch` holds four transmission gates that route `a` and `b` straight to `out_a` and `out_b` while `swap` is low and crossed while it is high, with its own inverter for the complement. Five of them sit in `zq_cal` in front of the StrongARM (steering, duty bus and chop), so every comparator input passes three gates near vdd/2. The ports are unchanged.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| Xpi, Xni | pfet_01v8, nfet_01v8 | 2.52 / 0.15, 1.26 / 0.15 | swapb must follow swap closely, or the swap edge kicks ref alone |
| Xna to Xnd | nfet_01v8_lvt | 2 / 0.15 | on-resistance near vdd/2 at ss and -40 °C |
| Xpa to Xpd | pfet_01v8_lvt | 2 / 0.35 | conducts from 0.9 to 1.1 V when cold, where the nfet fades (0.35 um is the shortest lvt pfet) |

All figures below are from the schematic, from `signoff sim` of bench `passives` (and `zq` where named) in run folders under /work/runs/chop.

## Cause

The first cell used standard nfet and pfet devices of W=2 L=0.15. At ss, 1.71 V and -40 °C both devices of a gate sit at threshold for a signal at vdd/2, because the body effect adds to the cold, slow threshold. The crossed configuration read 39.9 kΩ and 23.8 ns settling there against 10 kΩ and 3 ns. A DC sweep of one path at that crossing (scratch decks sweep_*.sp in run folder scratch, signal at eleven points from 0.3 to 1.5 V) shows a dead band rather than a slope. The path reads 40 kΩ at 0.855 V, 127 kΩ at 0.9 V and 247 kΩ at 0.95 V, and only returns under 23 kΩ at 1.1 V, where the standard pfet turns on.

The ZQ loop reads the same gates. With the first cell, bench `zq` at ss_cold left 166 mV of error on the comparator input at the strobe (input_error_mv), and the pull-up settled on code 40 at 45.04 Ω, 0.04 Ω inside its limit (run zq_base_sscold).

## Bench

The passives bench now repeats its on-resistance and settling analyses at -40 °C (`option temp=-40` in the control block) at the run's own supply and poly, after the analyses at the corner's temperature. At ss this is exactly the ss_cold crossing, so two rows at corners = ["ss"] keep it in CI. The repeat at ss with the first cell gave 39918 Ω and 23.8 ns, equal to the crossed run (runs bench_ss_base and base_sscold).

| Row | Figure | Limit | Corners |
|---|---|---|---|
| chop_on_resistance_cold | passives.chop_ron_cold_ohm | at most 10000 Ω | ss |
| chop_settling_cold | passives.chop_settle_cold_ns | at most 3 ns | ss |

The cold measures take their own names. A failed `meas` keeps its old value, so reusing the warm names could let a failed cold measure pass on the warm figure.

## Attempts

Each attempt ran bench `passives` at tt, ss and ff without samples, in runs named after it (vA_tt, vA_ss, vA_ff and so on). The cold figures are from the repeat at ss. The worst resistance from 0.3 to 1.5 V comes from the scratch sweep at ss_cold.

| Attempt | Paths | Inverter (um) | Ron cold at vdd/2 | Worst Ron cold, 0.3 to 1.5 V | Settling cold | Kick at ff | Runs |
|---|---|---|---|---|---|---|---|
| first cell | nfet W=2, pfet W=2, L=0.15 | 0.84 / 0.42 | 39918 Ω | 247 kΩ at 0.95 V | 23.8 ns | 0.70 mV | base_* |
| A | nfet_lvt W=2, pfet W=2 | 0.84 / 0.42 | 5595 Ω | 89 kΩ at 1.0 V | 2.72 ns | 0.74 mV | vA_* |
| B | nfet_lvt W=2, pfet_lvt W=2 L=0.35 | 0.84 / 0.42 | 4375 Ω | 8.7 kΩ at 0.95 V | 1.50 ns | 1.13 mV | vB_* |
| C | nfet_lvt W=3, pfet W=2 | 0.84 / 0.42 | 3395 Ω | 73 kΩ at 1.0 V | 1.75 ns | 1.12 mV | vC_* |
| D | nfet_lvt W=3, pfet W=2 | 2.52 / 1.26 | 3395 Ω | 73 kΩ at 1.0 V | 1.71 ns | 0.80 mV | vD_* |
| E | nfet_lvt W=3, pfet_lvt W=2 L=0.35 | 2.52 / 1.26 | 2904 Ω | 7.8 kΩ at 0.95 V | 1.14 ns | 1.01 mV | vE_* |
| F, kept | nfet_lvt W=2, pfet_lvt W=2 L=0.35 | 2.52 / 1.26 | 4375 Ω | 8.7 kΩ at 0.95 V | 1.44 ns | 0.80 mV | vF_*, final_* |

- The lvt nfet alone (A) meets the rows at vdd/2, but with 0.28 ns of margin on settling and with the dead band only moved up. The standard pfet is still off from 0.9 to 1.0 V when cold, a range the compared node can reach while a search is still far from its code.
- The lvt pfet closes the band (B). With the minimum inverter it lifted the kick on ref over 1 mV at ff, as did a wider nfet (C).
- The kick has two parts. About 0.7 to 0.9 mV at ff is charge sharing, because out_b brings its 50 mV offset and its load onto ref's MIM at the swap, and no sizing of the gates removes it. The rest comes while swapb still lags swap, since the rising edge then couples into `a` and `b` without the falling one to cancel it. In E at ff ref peaked at 1.01 mV during that lag and fell back to 0.87 mV once swapb had fallen. Tripling the inverter shortened the lag (D against C), and F keeps the nfet at W=2 to hold the kick near 0.8 mV.

## Results

Before is the first cell (runs base_tt, base_ss, base_ff and base_sscold, and for the cold repeat bench_tt_base, bench_ss_base and bench_ff_base), after is attempt F (runs final_tt, final_ss, final_ff with the 20 mismatch samples of vref_ratio_mismatch, and final_sscold). Every row of the bench held at every corner after the change, and the crossed run at ss_cold gives the same figures as the cold repeat at ss.

| Figure (bench `passives`) | tt before | tt after | ss before | ss after | ff before | ff after | ss_cold before | ss_cold after |
|---|---|---|---|---|---|---|---|---|
| chop_ron_ohm | 4374 | 1444 | 6783 | 2699 | 2217 | 783 | 39918 | 4375 |
| chop_settle_ns | 1.39 | 0.46 | 1.86 | 0.79 | 0.77 | 0.28 | 23.8 | 1.44 |
| chop_ron_cold_ohm | 7470 | 1462 | 39918 | 4375 | 2217 | 783 | 39918 | 4375 |
| chop_settle_cold_ns | 3.36 | 0.49 | 23.8 | 1.44 | 0.77 | 0.28 | 23.8 | 1.44 |
| chop_ref_kick_mv | 0.61 | 0.68 | 0.54 | 0.59 | 0.70 | 0.80 | 0.48 | 0.56 |
| chop_cin_ff, with the 40 fF load | 56.0 | 59.4 | 56.9 | 60.0 | 55.1 | 58.8 | 55.1 | 57.2 |
| chop_route_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Note that the first cell also missed 3 ns at tt and -40 °C (3.36 ns), a point that no row covers. The worst path resistance from 0.3 to 1.5 V is now 3.9 kΩ at tt, 5.5 kΩ at ss and 2.6 kΩ at ff (scratch sweep), against 8.8, 9.4 and 7.3 kΩ before.

## Load and leakage

Each input now carries 2 to 4 fF more, mostly the longer pfet gates. On the detector bus (sections of 20 kΩ and 260 fF) that is about 1 %. The gate area on `swap` grows from 1.4 to 2.6 um², which the logic drives once a search.

The lvt devices do not add visible leakage. An off device in a gate that carries a level near vdd/2 sees its gate about vdd/2 beyond its source (gate at vss for the nfet, at vdd for the pfet), so it sits far below threshold even with the lower threshold. In a scratch deck at ff, 1.89 V and 105 °C, with `a` and `b` 50 mV apart and each output tied to its own input, the off paths and junctions draw 18 pA against 5.3 pA before (20 pA and 7 pA with 0.6 and 1.2 V). Through the divider's 15 kΩ this is under 1 µV on ref.

## ZQ loop

Bench `zq` gives the same codes at tt with both cells (pu 20, pd 21, 49.33 Ω and 50.59 Ω, runs zq_base_tt and zq_new_tt), and all four rows hold. Over its 10 mismatch samples the pull-down spread narrowed from 48.6 to 51.2 Ω before to 49.2 to 50.7 Ω after. At ss and ff the new cell gives 48.55 and 48.31 Ω, and 51.30 and 50.80 Ω (runs zq_new_ss and zq_new_ff, no samples).

| Figure (bench `zq`, ss_cold, no samples) | Before | After |
|---|---|---|
| pu_code, pd_code | 40, 30 | 35, 28 |
| pullup_ohm | 45.04 | 47.17 |
| pulldown_ohm | 48.33 | 49.40 |
| input_error_mv | 165.7 | 0.76 |

Runs zq_base_sscold and zq_new_sscold.

## Duty detector

The detector bus reaches the comparator through the same gates. Bench `duty_det` at tt holds all seven of its rows with both cells (runs duty_base_tt and duty_new_tt, no samples).

| Figure (bench `duty_det`, tt) | Before | After |
|---|---|---|
| det_offset_mv | -1.20 | -0.75 |
| det_ripple_mv | 2.10 | 1.81 |
| det_tau_ns | 15.8 | 16.0 |
| bus_to_input_mv | 0.040 | 0.024 |
| swap0_threshold_mv, swap1_threshold_mv | +10, -12 | +12, -12 |
| chopped_threshold_mv | -1 | 0 |
| chop_wrong_decisions | 0 | 0 |

The duty_det bench at ss and ff and the duty_loop bench were not rerun.
