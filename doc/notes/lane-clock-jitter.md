# Forwarded-clock jitter

The forwarded clock is a 1010 pattern from a four-segment copy of the driver, sent on the fourth pair of the lane's ladder beside the second bench aggressor. At the DRAM end clk_rx turns it into `clk`, whose rising edges fire the even sampler. The timing budget holds 0.05 UI (25 ps) for crosstalk on the forwarded clock. `lane_measure` now prints the time interval error of those rising edges over the compared cycles, peak to peak and RMS about a straight-line fit (`clock_tie_pp_ps`, `clock_tie_rms_ps`, note "Lane measurements").

## Figures

Every figure below comes from the schematic with the extracted cursor_path, at the codes that the logic trained on the model.

| Run | Aggressors | clock_tie_pp_ps | clock_tie_rms_ps | Eye width | Eye height |
|---|---|---|---|---|---|
| `/work/runs/h_d8/lane_tt`, lane at tt as the bench stands | both switching | 67.49 | 22.10 | 0.4898 UI | 401.27 mV |
| `/work/runs/h_d8/quiet_all`, the same deck | both held | 1.71 | 0.38 | 0.7844 UI | 472.92 mV |
| `/work/runs/h_d8/near_quiet`, the same deck | clock's neighbour held, far one switching | 1.76 | 0.34 | 0.7158 UI | 455.30 mV |

The two variants rerun the deck of `lane_tt`, each in a run folder of its own (script `/work/runs/h_d8/variant.sh`), with the same codes, bits and aggressor delay, and each aggressor that is held has its sources parked at their first level (p high, n low). The DQ pair switches in every run. They also save the clock pair's far-end voltage, which the bench deck does not. The model's wave under the lane's conditions gives 74.37 ps peak to peak and 24.30 ps RMS (`model_measure.txt` of `lane_tt`). The lane benches now print it as `model_clock_tie_pp_ps` and `model_clock_tie_rms_ps`.

The lane waveforms of the deck options now in use, at every corner, were measured again with the new figure. They are the candidate runs of note "CPU of the transistor lane" (`/work/runs/h_lanecpu/cand_tt`, `cand_ss`, `cand_ff` and `cand_short_tt`), whose eyes equal the clean-clone CI run's. At tt its deck, codes and figures equal those of `lane_tt`.

| Corner | Long mode, pp and RMS | Short mode, pp and RMS |
|---|---|---|
| tt | 67.49, 22.10 ps | 85.64, 16.20 ps (also run `/work/runs/h_d8/short_tt`) |
| ss | 106.59, 24.85 ps | |
| ff | 44.93, 14.06 ps | |

## Cause

The error is far-end crosstalk from the clock's neighbouring pair. With both aggressors held the clock's error falls from 67.5 to 1.7 ps peak to peak, and with the neighbour alone held it falls just as far (1.8 ps), while the far aggressor still closes the DQ eye to 0.72 UI. The eye widens from 0.49 UI to 0.78 UI with both held, partly because it is read against the same clock edges.

Edge by edge, the error takes one of three values, set by what the neighbour (agg2) does at the clock's input crossing. We sorted the rising edges of `lane_tt` by the direction of agg2's far-end transition between 50 and 350 ps before each edge (script `/work/runs/h_d8/analysis/tie_vs_agg.py`):

| Neighbour's transition | Mean error at tt | at ss | at ff |
|---|---|---|---|
| rising | -30.5 ps | -31.6 ps | -20.2 ps |
| none | -0.7 ps | -5.8 ps | +0.4 ps |
| falling | +31.0 ps | +36.4 ps | +18.9 ps |

The correlation of the error with that direction is -1.00 at tt (-0.94 at ss and -0.99 at ff, runs `cand_ss` and `cand_ff`). The far aggressor (agg1) and the DQ pair show none (-0.02 and +0.02 at tt). The ladder couples only neighbouring wires, so they reach the clock pair only through agg2's wires.

The alignment makes it the worst case. In `quiet_all` the clock pair arrives as a 1 GHz tone of 347 mV amplitude with a slope of 2.00 V/ns at its rising crossing, and `clk` rises 246 ps after that crossing. The trained phase puts the sampler edge near the middle of the DQ eye, and clk_rx takes about half a UI, so the clock's crossing at the pins falls on the data transitions. The aggressors are launched to land on the DQ's transitions, as the byte's own neighbours do. Against the crossings of `quiet_all`, agg2's transitions in `lane_tt` (script `/work/runs/h_d8/analysis/crossing.py`) come 19 to 153 ps later (10 to 90 %, median 91 ps). At 2.00 V/ns, the 31 ps shift is about 62 mV of crosstalk at the crossing, 18 % of the clock's amplitude.

## Ways to cut it

- Take the switching neighbour away from the clock pair. The error scales with the coupled voltage, which is small against the clock's amplitude, so 25 ps peak to peak needs the coupling to the neighbour cut about threefold at tt and over fourfold at ss. On the byte's ladder the clock pair sits at the edge beside DQ0. A grounded guard wire or a non-switching pair between them, or a wider gap, does this. `near_quiet` shows the limit of a perfect guard at 1.8 ps.
- Move the clock's crossing half a UI away from the neighbours' transitions, so that their crosstalk lands on the clock's crests. This needs the delay from the clock pins to the sampler edge to change by about half a UI (250 ps), for example a delay stage after clk_rx with the trained phase taking up the rest. The edges with no neighbour transition near the crossing already show under 6 ps of mean error at every corner. How far the crosstalk pulse spreads has not been run, and the added delay drifts with the supply and temperature after training.

A steeper clock at clk_rx offers little in long mode. The driver already sends the clock on all 16 legs, and after the channel it is a tone whose slope is set by its amplitude. In short mode the clock has 3.5 V/ns at its crossing (clock block run of `/work/runs/h_d8/short_tt`) against 2.0 V/ns in long mode, and its error is still 85.6 ps peak to peak. The model gives 41.19 ps there, under half of the transistor figure.

## Status

The figure is printed only, and the budget's term stands until one of the two changes above is built and rerun at every corner.
