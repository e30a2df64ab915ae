# Driver redesign

The second driver puts the trims in the leg and leaves seg_drv with two switch gates to drive. Each half of sst_leg has one data switch shared by the base branch and six trim branches, and the trim branches take static switches straight from the register code. seg_drv selects a cursor stream or a static level through a two-level pass tree and drives pg and ng. The first design, with a switch in every leg branch and a seg_drv that decoded the tap, gated the trims and drove fourteen gates, met its function but failed three lane-level figures.

## What failed

| figure | first design | limit | run |
|---|---|---|---|
| driver energy per pad edge | 320.9 fJ (legs=1), 1195 fJ (legs=4) | 1.0 pJ/bit for all drivers in the energy budget | seg_drv and seg_drv_legs4, tt, schematic |
| MOS in seg_drv | 124 | none, but every device costs CPU time | cell count |
| tap skew, pre and post against main | 56.0 ps | a few ps | seg_drv, tt, schematic |

- Energy. Of the 321 fJ, 75 fJ charged the four switch gates that code 42 turns on in each half of the leg and 246 fJ stayed in seg_drv itself (first leg driven by gate steps, tt, schematic). 32 data drivers at half an edge a bit and 8 clock drivers at one edge a bit take 14.7 pJ/bit, so the slice lands near 42 pJ/bit against the 35 of the energy_long row.
- CPU time. seg_drv held 42 MOS in the static decode, 48 in the trim gate drivers and 12 code inverters, so the 40 drivers and 64 legs of the lane held 5,856 MOS. The seg_drv bench (1,168 MOS) took 99.9 s for 6,550 Newton iterations, 13.1 us per MOS and iteration, 7.9 us of it in device evaluation (seg_drv with rusage, tt, schematic). With the 1,100 to 1,400 iterations a nanosecond that the lane takes at tt, the drivers alone cost 40 to 55 CPU seconds a bit against a budget of 2. A static device costs as much as a switching one.
- Skew. Pre and post passed a tri-state inverter that main did not, because the segment sends them inverted.

## What changed

- The trim gating moved from seg_drv into the leg. The trim switches are static, so they cost no switching energy, and the pull-up code arrives active-low from the register block, so the leg needs no inverter.
- seg_drv drives one pfet and one nfet gate per half instead of seven. Its ports are `main pre post sel2 sel1 sel0 pg ng vdd vss` and those of sst_leg `pg ng pun5..pun0 pd5..pd0 pad vdd vss`, both with the parameter legs.
- Pre and post arrive already inverted from the complement outputs of their cursor_path, and every cursor pin passes the same two pass gates, so no path is inverted more than another.
- The forwarded clock uses one legs=4 leg per segment instead of four legs, which also saves 24 leg instances.
- The bench buffer of the seg_drv benches now has equal rise and fall, because the first buffer's slow rise hid a gap of about 15 ps between the rising and falling delays of a trial driver.

## Result

| figure | first design | second design | run |
|---|---|---|---|
| driver energy per pad edge, legs=1 | 320.9 fJ | 144.2 fJ | seg_drv, tt, schematic |
| driver energy per pad edge, legs=4 | 1195 fJ | 574 fJ | seg_drv_legs4, tt, schematic |
| all drivers in long mode | 14.7 pJ/bit | 6.9 pJ/bit | from the two rows above |
| tap skew | 56.0 ps | 1.5 ps | seg_drv, tt, schematic |
| MOS in seg_drv and sst_leg | 124 and 14 | 41 and 14 | cell count |
| MOS in the lane's drivers and legs | 5,856 | 2,200 | cell count |
| seg_drv bench, transient CPU time | 99.9 s (1,168 MOS) | 29.7 s (504 MOS) | seg_drv with rusage, tt, schematic |

With the new drivers the slice comes to about 34.5 pJ/bit, inside the 35 of energy_long by a small margin. The two switch gates take 62 fJ of the 144 fJ per edge. Their size is set by the step limit of 2 %, which holds the data switches at 17 % and 14 % of the leg (see the note "Driver leg trim sweep").

The drivers still cost about 11 to 15 CPU seconds a bit in the lane, at 9.4 us per MOS and iteration (seg_drv with rusage, tt, schematic) and the same iteration rate. The CPU budget of 2 seconds a bit cannot be met by the driver cells alone.
