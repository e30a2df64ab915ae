# Timing of the link model against the transistor lane

The model's far-end DQ crossings led those of the transistor lane by a median of 64 ps at tt (post 3) and
77 ps with all segments on main (note "Link model against the transistor lane"). The crossing lead is a fixed
delay of the whole step response, and it comes from the edges block run, not from the superposition.
In that run one segment steps on the main cursor while fifteen are held at a level, so `cursor_path`
drives one segment's main pass gates instead of sixteen. Its output edge is faster, `seg_drv` switches
earlier, and every table column starts about 77 ps early against the lane. All figures below are at tt,
schematic, from runs in the run folder `diag2`; figures marked model are from `wphy_model`.

## Where the delay arises

An isolated rise was followed through the transmitter in three runs: the edges run as the block runs
build it (`edgeC`), the same deck with all sixteen segments stepping on main (`edgeD`), and the lane deck
with a single step and quiet aggressors (`stepA`). Times are from the launching ck1g crossing at vdd/2.

| node | one segment switching (edgeC) | sixteen switching (edgeD) | lane (stepA) |
|---|---|---|---|
| tx_main_p at vdd/2 | 462.3 ps | 490.9 ps | 490.5 ps |
| seg_drv pg at vdd/2 | 754.8 ps | 824.5 ps | 824.2 ps |
| seg_drv ng at vdd/2 | 718.8 ps | 787.1 ps | 786.8 ps |
| txp - txn at mid-swing | 789.1 ps | 864.5 ps | 865.7 ps |
| far end at mid-swing | 1720.5 to 1726.1 ps (block run, four steps) | | 1804.5 ps |

The heavier load on `tx_main_p` delays its own edge by 28 ps and slows it, and the slower input adds
another 40 to 41 ps in `seg_drv`. The near end is then 75 to 77 ps late, and the far end 78 to 84 ps. The
far-end hookup plays no part, because `edgeD` and the lane agree at every node to 1.2 ps.

Apart from the delay, the sixteen-segment far-end step is 0.970 times sixteen one-segment steps
(residual 2.8 mV rms from 1.5 to 2.9 ns after the source edge). The legs at full swing give 3 % less
current than one leg swinging around mid-rail.

## The lane is linear

A 32 ns PRBS run of the lane deck with post 0 and quiet aggressors (`patB`) was compared with the linear
superposition of the lane's own step (`stepA`), a fall taken as the negated rise (the measured fall
carries the deck's start-up drift). The far end differs by
24.5 mV rms and its crossings by a median of 1.0 ps (range -27 to +18 ps). At the near end the error is
30 mV rms and 1.2 ps, and at `tx_main_p` and `seg_drv` below 7 ps. Neither the pads' junction capacitance
nor the SST legs bend the waveform enough to matter at these levels, and `cursor_path` and `seg_drv`
show no data-dependent delay. The model's superposition is exact linear superposition of the table's
balanced rise and fall, so it reproduces the table's isolated step (1.834 ns after the source edge
against 1.838 to 1.861 ns in the table) and inherits its early start.

## Fix

The edges run must switch all sixteen segments on the main cursor, as the lane and the clock run do,
and scale the table to one segment. In `benches/block_runs.sh`, `run_edges` writes `Xseg_main ...
legs=16` and drops `Xseg_high` and `Xseg_low`. The far-end columns are divided by 16 before
`block_table edges` reads them, which keeps the 1 mV settle tolerance per segment; a `--segments`
option of `block_table edges` would do the same inside the tool.

The patched run gives `dq_far_cross_s` = 1.9243 ns (1.8493 ns before), `level_per_segment_v` =
48.30 mV and `fall_level_per_segment_v` = 48.03 mV (50.17 and 49.00 mV before), and
`edges_lead_drift_mv` = 0.33 per segment.

| model against the tt transistor lane (codes pre 0, post 3, phase 13, its aggressor timing) | eye height | error | eye width | error | median crossing lead |
|---|---|---|---|---|---|
| transistors | 401.7 mV | | 0.5325 UI | | |
| model, present table | 512.7 mV | 27.6 % | 0.6206 UI | 16.5 % | 64.4 ps |
| model, present table delayed by 77 ps | 435.8 mV | 8.5 % | 0.7098 UI | 33.3 % | -10.0 ps |
| model, sixteen-segment table | 416.2 mV | 3.6 % | 0.6993 UI | 31.3 % | -11.9 ps |
| model, sixteen-segment table, transistor clk | 392.8 mV | 2.2 % | 0.5954 UI | 11.8 % | |

The spread of the crossing lead falls from 17.0 to 7.1 ps rms.

With the patched table the model trains to post 4 and phase 15, and the aggressors launch at 5.0104 ns
instead of 4.9353 ns. The transistor lane was run again with those codes and that timing (`lane_fix`).

| lane at tt, sixteen-segment table | transistors | model | error |
|---|---|---|---|
| errors / bits | 0 / 306 | 0 / 306 | |
| eye height | 502.8 mV | 519.9 mV | 3.4 % |
| eye width | 0.5396 UI | 0.5915 UI | 9.6 % |
| height at the sampler's instant | 445.6 mV | | |
| median crossing lead of the model | | -14.6 ps | |

The transistor eye opened by 101 mV against the bench of that time, but not because the aggressors were
aligned: their far-end crossings sat 66.7 ps after the DQ's (`aggressor_offset_ps`, against -32.0 before).

## Landed fix (third attempt)

Three changes went in together, and the lane was run at every corner with them (runs `me/lane2_tt`, `_ss`,
`_ff`, schematic, the cursor paths before the duty trim was added).

- The edges run steps all sixteen segments and `block_table edges --segments 16` scales the table to one
  segment, as tested above.
- The aggressors are launched from the DQ's crossings at the trained taps. A stream's crossings on the
  long channel come well before an isolated step's half-way point, because a short run has not settled when
  the next edge comes: 110 ps earlier for the bench aggressor (its PRBS7 crossing, now built by
  superposition of its step in the aggressor run) and 150 to 166 ps earlier for the DQ with its post
  cursor. The lane bench measures the DQ's crossing phase on the model's waveform at the trained codes,
  shifts the aggressors onto it (`wphy_model lane --aggressor-shift-ps`) and trains again.
- The model times the clock pair's far-end crossings from the clock run (`clk_far_rise_s`,
  `clk_far_fall_s`) instead of from a data step. The clock pattern's far end rises after a falling ck1g
  edge, and crosses 180 ps before a step's half-way point, so the old estimate read the crosstalk on the
  clock about 320 ps away from its crossings at ss. The model's clk jitter was 13.4 and 12.3 ps rms at ss
  against 30.7 and 18.3 ps on transistors. Now it is 24.3 and 19.1 ps (tt 20.2 and 23.6 ps against 21.0
  and 23.2 ps).

| Corner | codes (pre, post, phase) | aggressor shift | aggressor offset, transistors | eye height, transistors / model | error | eye width, transistors / model | error |
|---|---|---|---|---|---|---|---|
| tt | 0, 4, 15 | -150.6 ps | 27.4 ps | 494.4 / 501.5 mV | 1.4 % | 0.551 / 0.585 UI | 6.0 % |
| ss | 0, 3, 12 | -166.0 ps | 13.6 ps | 435.4 / 449.7 mV | 3.3 % | 0.531 / 0.623 UI | 17.2 % |
| ff | 0, 3, 17 | -147.3 ps | 8.3 ps | 430.8 / 448.8 mV | 4.2 % | 0.557 / 0.612 UI | 9.8 % |

Every lane had 0 errors in 306 or 308 bits. With the aggressors aligned but the clock still timed from a
data step (runs `me/lane_ss`), the width error at ss was 26.6 %, which is what led to the third change.

## What remains

At ss the transistor clk carries 5.9 ps rms (38 ps peak to peak) of jitter with both aggressors quiet, while
the far-end clock pair crosses within 1.3 ps peak to peak (run `me/jitB`, 88 ns). It is added in clk_rx and
the clock buffer of the DRAM end, and the model has no term for it. With the aggressors switching, the far end
crosses with 23.8 and 22.9 ps rms and clk with 30.5 and 19.3 ps (`me/jitA`), so the rising clk edge gains the
most. This is most of the remaining width error at ss.
