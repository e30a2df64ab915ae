# Timing margin and the centring's half code

## What failed

The byte on the model missed the timing margin of 0.3 UI at every corner: 0.2922, 0.2811 and 0.2999 UI at tt, ss and ff, all eight lanes trained (model, runs M/base_tt, M/base_ss and M/base_ff, `signoff sim signoff/wphy.toml model --corner C --samples 0`, block runs of the schematic with the extracted cursor_path). It had held at tt and ff before the AC-coupled clk_rx and the duty detector's new switches, whose devices moved the mismatch run's clk_rx draws (note "Duty detector at the cold slow crossing").

## Cause

Each eye's edges at 1e-12 were read off the bathtubs of those runs. Against the byte's sampling instants, every lane's even eye centre lay late, by 1 to 21 ps, and so did most odd ones:

| Corner | trained phase, clock trim | even eyes: overlap width, centre of the overlap from the instant | odd eyes: overlap width, centre | margin at the instants |
|---|---|---|---|---|
| tt | 16, 22 | 0.352 UI, +0.032 UI (16 ps) | 0.360 UI, +0.024 UI | 0.2922 UI |
| ss | 14, 19 | 0.344 UI, +0.032 UI | 0.340 UI, +0.022 UI | 0.2811 UI |
| ff | 18, 30 | 0.372 UI, +0.038 UI | 0.368 UI, +0.008 UI | 0.2999 UI |

With both sampling instants moved by one amount, continuously, the margins would be 0.348, 0.332 and 0.340 UI. The lanes' even and odd overlaps are wide enough; the byte's instant sits about half a phase code early. The phase scan's overlap of the eight lanes' error-free codes was ten codes long at all three corners, and the centring takes the centre of an even run rounded down, half a code (15.6 ps) before its middle. One phase code cannot do better: the neighbouring code, half a code late, gave 0.291 UI at tt.

The clock trim, which the clock step uses to set the spacing of clk and clkb, is itself a fine delay through the AC-coupled clk_rx. The receiver slices the clock about its own mean, so a duty change at the TX reaches the samplers mainly as a shift of the clock's fundamental. The model's crossing gains are 0.393 and 0.608 of the duty shift for the rising and falling clock crossings at tt (0.399 and 0.600 at ss, 0.389 and 0.609 at ff), so a trim step moves both sampler clocks by about half its duty step and their spacing by only 0.20 to 0.22 of it, where the clock step's reset gain of 4 steps a phase code was sized for 1.8 through a DC-coupled receiver. The trim's whole range above code 16 moves the spacing by about 20 ps. At ff the clock step ends at 30, its limit, and the spacing there is left to the clock step's half-code resolution (an open item in `signoff/pending`).

A sweep of the phase code and the clock trim after training on the same block runs (`wphy_model byte` with the codes set under override, model, scratch runs M/an/sw) shows the effect: at tt, phase 16 peaks at trim 26 (0.341 UI) and phase 17 at trim 18 (0.358 UI), eight trim steps apart for one phase code, and the trained point, phase 16 with trim 22, lies between the two peaks. At ss phase 14 peaks at trim 21 (0.317 UI) and phase 15 at 16 (0.316 UI). At ff phase 19 peaks at trim 22 (0.357 UI) and phase 18 rises to the end of the trim's range (0.300 UI at 30).

## Fix (second recorded attempt on the row)

When the overlap's run is even, the centring now takes the later of its two middle codes and moves the clock trim towards 16 by SETTLE[15:12] steps (reset 4), stopping at 16; a trim of 16 keeps the earlier code and moves up. No trim code moves an edge earlier (codes above 16 delay the edges after a ck1g rise, codes below 16 those after a fall), so a move towards 16 brings the clocks earlier, half a code at about 4 ps a step of the sampler clocks at tt next to codes 18 to 26. The rule is in `wphy_train` and in the reference (`centring` in `model/logic_reference.cpp`, unit tests in test_logic_reference). The logic bench now checks every trained case's phase and trim against it, and its new case half_code_centring trains a byte whose run is fourteen codes long (phase 16, clock trim 27 to 23, run M/logic3). Synthesis gives 14,790 cells, 3,290 flops and no latch.

On the model bench's block runs of M/base_tt, M/base_ss and M/base_ff, with the new logic (model, scratch runs M/an/v1):

| Corner | phase, clock trim before | margin before | phase, clock trim after | margin after | worst eye |
|---|---|---|---|---|---|
| tt | 16, 22 | 0.2922 UI | 17, 18 | 0.3582 UI | lane 4 |
| ss | 14, 19 | 0.2811 UI | 15, 16 | 0.3161 UI | lane 4 |
| ff | 18, 30 | 0.2999 UI | 19, 26 | 0.3100 UI | lane 3 |

The mismatch seeds, the number and order of draws, the RX error floor and the jitter and noise assumptions are unchanged, and so is the estimate. The model bench in the clean-clone CI run of b91d824 gave the same codes and margins at all three corners, from block runs of its own. In that run every other row of the specification's table held where it held before; the transistor lanes gave the same eyes, errors and energies as runs L3/lane, and the flow's setup slack at ss moved from -1.515 ns (trial flow20) to -1.058 ns, still missed (open in `signoff/pending`).

On the same block runs at ff an RX error of 1.2 % and 1.45 % in place of 1 % gives 0.3020 and 0.3065 UI at the same codes (scratch runs M/an/rx_ff_1.2 and M/an/rx_ff_1.45), so the margin still does not fall steadily with the error, because its sign alternates by lane (open item model_rx_sign).

## Tried and taken out

The model's clock path treats a trim below code 16 as moving the stream's edges earlier, where the cell delays the other edge instead. A model change that delayed the other edge for the trim's part below 16 (keeping the mismatch as a shift) left the same codes and margins at all three corners, where every trim is 16 or above, but on the logic bench's synthetic channel the clock_skew case then ended its clock step with CLOCK_SKEW at -1 half code against its expected 0 (run M/logic), so the change was taken out. The model therefore still judges a clock trim below 16 with the wrong sign of its common delay (an open item in `signoff/pending`).
