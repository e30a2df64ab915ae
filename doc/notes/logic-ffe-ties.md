# FFE ties on the statistical eye

## What failed

With the model's statistical eye the byte trained at tt with a timing margin of 0.2700 UI against the 0.3 of the specification (model, run stateye_model_tt). The worst eye was lane 3's even one, 0.318 UI wide, while every other lane's narrowest margin was 0.32 UI or more. Lane 3 had trained post 2 where the seven others took post 3 or 4.

## Cause

The long-mode comparison scored posts 2, 3 and 4 of lane 3 at 12, 12 and 11 error-free phase codes, so 2 and 3 tied, and the lower total error count gave post 2. One phase code is 31 ps, 0.0625 UI, and PRBS7 holds 127 patterns, so near the optimum the counts tie often: at the three corners 11 of the 24 comparisons had a tie for the best score. The total over the 32 codes then comes from the codes where the eye is partly closed. With as many error-free codes, a lower total means the errors rise more slowly beyond them, because the crossings of the patterns are spread over more codes. The spread is what the 1e-12 eye adds to, from the patterns that PRBS7 lacks (longer runs, and the neighbours' patterns against the victim's), so the lower total picked the setting with the wider tails.

With lane 3 set to post 3 after training and nothing else changed, the same blocks gave 0.3246 UI at tt (lane 3's even eye 0.413 UI wide). Post 1 gave 0.1598 UI, and pre 1 with post 2 gave 0.2297 UI.

## Fix

A tie on error-free points now goes to the higher total, in the margin-mode search and in the long-mode comparison alike (`wphy_train`, `model/logic_reference.cpp` and its unit tests in both orders). The order of the candidates is unchanged, so a full tie still keeps the earlier setting and, in the comparison, the mapped post. The change swaps one comparator's operands, and `make rtl` gives 14,739 cells, 3,282 flops and no latch.

Keeping the mapped post on every tie of the comparison was tried as well. Both were run on the model bench's own block runs at each corner, with the logic rebuilt for each.

| Corner | timing_margin_ui before | mapped post kept on a tie | higher total |
|---|---|---|---|
| tt | 0.2700 | 0.3246 | 0.3380 |
| ss | 0.3132 | 0.3196 | 0.3172 |
| ff | 0.3007 | 0.3012 | 0.3073 |

The higher total gives the larger worst case, so it was taken. It was first tried in the comparison only (run me_tm/H) and then in both steps (run me_tm/HH), with the same codes and margins at every corner, and both steps now follow the one rule. In those two trials an equal total also won, while the committed logic keeps the standing setting then (run me_tm/F). That moved lane 0's post at ss from 3 to 4, with the same margins.

Before is runs stateye_model_tt, stateye_model_ss and stateye_model_ff. The other columns are `wphy_model byte` on those runs' block folders with the rebuilt logic (model, runs me_tm/A, me_tm/H and me_tm/HH, and me_tm/F for the committed change).

## With the model's own duty spreads

The model bench now draws its duty errors from its own mismatch runs, and the duty search keeps the nearer of two neighbouring codes. With both and the tie rule the byte trains at every corner with margins of 0.3338, 0.2802 and 0.3567 UI at tt, ss and ff (model, runs me_int/model_tt, me_int/model_ss and me_int/model_ff), so the row is met at tt and ff and missed at ss by 0.020 UI. This counts as the first recorded attempt on timing_margin.

The worst eye at ss is lane 4's odd one, 0.436 UI wide, whose centre lies 0.039 UI from the byte's sampling instant. The even and odd eye centres of the lanes lie 1 to 30 ps apart, from the RX duty error of ±1 % alternating by lane and the TX residual that each lane's trim leaves, and one phase code with one clock trim cannot centre them all. The next attempt is a per-lane pass after the clock trim that moves each lane's main trim by its own even and odd samplers' skew, as the clock trim does for the byte.

