# Pads on the bench aggressors

The bench aggressors on pairs 1 and 3 of the four-pair ladders are ideal PRBS7 sources behind 50 Ω a side. They now end as the DQ and clock pairs do: an io_pad on each wire at both ends and an rx_term across the far end. Before, each aggressor ended at the far end in 50 Ω a side into a 20 pF centre capacitor and had no pads, while the victim carried a pad's 200 fF on each wire at each end. The aggressors' far-end edges were therefore faster than a real neighbour's, and their timing did not follow the capacitor corners.

The same ends are used in every place that simulates the aggressors, so the model's aggressor steps come from the circuit that the transistor lane runs:

- `benches/lane.sp` and `benches/lane_short.sp`
- the aggressor block run (`benches/blocks/aggressor.sp`, with the hookup written by `benches/block_runs.sh`), on the switching aggressor and on the quiet one held through 50 Ω alike

The aggressor pads are tied to the bench supply (`vbench`). energy_pj_per_bit counts only the slice's own rails, `vtx` and `vrx`, so its definition is unchanged and it holds no current of the aggressor pads, which are bench stimulus.

All figures below are from the schematic, with the extracted cursor_path, and every run folder named here is under /work/runs. The "before" long-mode runs are `h_lanecpu/cand_tt`, `cand_ss` and `cand_ff` and the short-mode run at tt is `h_lanecpu/cand_short_tt`. They ran the decks of the clean-clone CI run of commit 8df04b2 and give exactly its figures. The short-mode figures at ss and ff before the change are those of that CI run, which kept no per-row table. The "after" runs are `h_d5/lane_tt`, `lane_ss`, `lane_ff`, `short_tt`, `short_ss` and `short_ff`, each from `signoff sim signoff/wphy.toml lane` (or `lane_short`) at its corner.

## Aggressor timing

The aggressor block run gives the mean delay from an aggressor's source edge to its own far-end crossing (`agg_far_cross_s`). With ideal ends it was the same at every corner. With the pads and rx_term it grows by 8 to 19 ps and follows the corner. The lane sets the aggressor launch from this delay, so the launch moves by the same amount and the far-end alignment stays where it was.

| Figure | tt | ss | ff |
|---|---|---|---|
| agg_far_cross_s, before | 803.2 ps | 803.3 ps | 803.1 ps |
| agg_far_cross_s, after | 816.7 ps | 822.1 ps | 811.4 ps |
| aggressor delay in the lane, before | 5,101.0 ps | 5,441.8 ps | 4,864.3 ps |
| aggressor delay in the lane, after | 5,087.0 ps | 5,422.1 ps | 4,856.0 ps |

## Long mode

| Row | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| errors / bits compared | 0 | 0 / 308 | 0 / 308 | 0 / 308 | 0 / 308 | 0 / 306 | 0 / 306 |
| eye height at the sampler inputs | 120 mV | 401.27 mV | 404.29 mV | 439.14 mV | 436.49 mV | 462.16 mV | 461.86 mV |
| eye width at the sampler inputs | 0.5 UI | 0.4898 UI | 0.5004 UI | 0.5274 UI | 0.5275 UI | 0.6027 UI | 0.6035 UI |
| energy per bit | 35 pJ/bit at tt | 29.245 | 29.250 | 26.761 | 26.760 | 33.301 | 33.305 |
| aggressor_alignment, the worse aggressor | ±50 ps | 18.50 ps | 17.85 ps | 37.88 ps | 36.69 ps | 26.58 ps | 26.33 ps |
| model against transistors, eye height | 20 % | 7.02 % | 4.50 % | 7.21 % | 5.80 % | 6.11 % | 5.92 % |
| model against transistors, eye width | 20 % | 11.76 % | 11.67 % | 11.55 % | 12.17 % | 6.80 % | 6.98 % |
| model errors | | 0 | 0 | 0 | 0 | 0 | 0 |
| model eye height / width | | 429.44 mV, 0.5474 UI | 422.50 mV, 0.5588 UI | 470.81 mV, 0.5883 UI | 461.82 mV, 0.5917 UI | 490.42 mV, 0.6437 UI | 489.19 mV, 0.6456 UI |
| model aggressor offset | | 4.02 ps | 3.47 ps | 6.13 ps | 5.18 ps | 13.45 ps | 13.25 ps |

Every row is met at every corner. The trained codes are the same as before except the clock path's duty trim at tt, which went from 19 to 20. The logic's last clock pass, which judges the odd and even eye centres on the model with the aggressors switching, ended at -2 half codes instead of 0, and the clock path's TX duty on the model went from 1.79 % to 2.77 %. With that trim the transistor eye at tt is centred 13 ps earlier (42.5 ps against 55.5 ps) and is 0.5004 UI wide, so at tt the eye width now reaches the row's 0.5 UI, which is binding only at ss. How much of the 0.011 UI comes from the trim and how much from the aggressors' slower edges was not separated. At ss and ff the codes are unchanged, and the eye moves by under 3 mV and 0.001 UI.

## Short mode

On the short channel the aggressor's own far-end crossing moves from 244.6 ps to 258.1 ps at tt (262.3 ps at ss and 253.9 ps at ff after), and the launch follows it as in long mode. Before the change only the CI run's errors, pad eye and energy are known at ss and ff.

| Row | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| errors / bits compared | 0 | 0 / 130 | 0 / 130 | 0 / 132 | 0 / 132 | 0 / 130 | 0 / 130 |
| eye height at the receiver pad | 200 mV | 707.81 mV | 701.94 mV | 621.2 mV | 608.37 mV | 729.3 mV | 731.27 mV |
| eye width at the sampler inputs | | 0.7575 UI | 0.7589 UI | | 0.5187 UI | | 0.7813 UI |
| energy per bit | 20 pJ/bit at tt (stretch) | 18.084 | 18.085 | 16.24 | 16.238 | 20.05 | 20.048 |
| short_aggressor_alignment, the worse aggressor | ±50 ps | 6.02 ps | 5.42 ps | | 16.04 ps | | 3.42 ps |
| model against transistors, eye height | | 5.31 % | 4.36 % | | 20.52 % | | 2.75 % |
| model against transistors, eye width | | 3.06 % | 0.91 % | | 55.25 % | | 2.44 % |
| model errors | | 0 | 0 | | 0 | | 0 |

Every row is met. The energy row is judged at tt alone, and the 20.05 pJ/bit at ff is the same before and after. The trained codes at tt are unchanged. At ss the pad eye is 12.8 mV lower than in the CI run, the largest move of this change. That run kept no codes or per-row figures at ss, so we could not tell a moved code from a change in the crosstalk itself. This is the corner where the forwarded clock jitters most with its neighbouring aggressor, and where the model's eye width is 0.81 UI against 0.52 UI on transistors. That error is an open item and is not changed by the pads.
