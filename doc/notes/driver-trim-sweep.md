# Driver leg trim sweep

Each sst_leg is one side of one segment, with a pull-up and a pull-down of 800 ohm nominal, so sixteen legs in parallel make the 50 ohm of a side. Each half has one data switch at its rail, driven by seg_drv, and an inner node (up or down) from which seven res_high_po branches run to the pad. The base branch is always connected. Each of the six trim branches has a static switch in series, driven straight from the register code, and branch i carries weight 2^i. The pull-up code arrives active-low (pun5 to pun0), so the leg needs no inverter, while the pull-down code (pd5 to pd0) is active-high. The switches sit at the inner node, so the pad sees only poly. Poly heads are part of every resistance below.

We set the base branch so that code 0 gives 1080 ohm (+35 %) and the trims so that code 63 gives 560 ohm (-30 %), both with the pad forced to vdd/2 at tt.

## Switch shares

- The data switches take 17 % (pull-up, 25.6 um of pfet in four fingers) and 14 % (pull-down, 7.2 um of nfet) of the leg at the code nearest 800 ohm at tt. The pull-up switch is the largest gate load of the segment, so a larger share would save energy in seg_drv. It also makes the poly span a wider ratio, which widens the largest step, and at 20 % the pull-up step reached 1.98 % (leg_sweep on a trial leg, tt, schematic).
- The trim switches take 35 % of their branch on the pull-up and 20 % on the pull-down, apart from the smallest branches at minimum width. A 5 um pfet at a 0.18 V drop moves by x1.18 at ss and x0.84 at ff, as the poly does, so the pull-up trims can carry a large share. The nfet moves by x1.39 and x0.66, which keeps the pull-down trims smaller (single device and strip at one operating point, each corner, schematic).
- A wide trim switch hangs its channel and junctions on the inner node, and the pad charges that node through the poly whenever the other half of the leg turns on. With the trim switches at 4 % to 21 % of their branch, the leg alone gave pad edges of 90 ps rising and 80 ps falling. The present shares give 44 and 61 ps (leg driven by 10 ps gate steps into 800 ohm and 12.5 fF, 20-80 %, ss, schematic).

## Branches

Resistances are design values at tt from the kit's res_high_po formula and the switch resistance, each trim with its static switch. The base branch is poly alone.

| branch | weight | pull-up pfet W (um) | pull-up poly w x l (um) | pull-up R (ohm) | pull-down nfet W (um) | pull-down poly w x l (um) | pull-down R (ohm) |
|---|---|---|---|---|---|---|---|
| data switch | - | 25.6 (4 fingers) | - | - | 7.2 | - | - |
| base | - | - | 2.85 x 7.03 | 944 | - | 2.85 x 7.23 | 967 |
| 5 | 32 | 8.72 (2 fingers) | 1.41 x 2.46 | 1300 | 2.66 | 1.41 x 3.81 | 1445 |
| 4 | 16 | 4.36 | 0.69 x 2.47 | 2600 | 1.33 | 0.69 x 3.79 | 2890 |
| 3 | 8 | 2.18 | 0.69 x 6.06 | 5200 | 0.67 | 0.69 x 8.71 | 5780 |
| 2 | 4 | 1.09 | 0.35 x 5.82 | 10400 | 0.42 | 0.35 x 8.80 | 11560 |
| 1 | 2 | 0.54 | 0.35 x 12.55 | 20800 | 0.42 | 0.35 x 20.42 | 23100 |
| 0 | 1 | 0.42 | 0.35 x 31.34 | 41600 | 0.42 | 0.35 x 43.66 | 46200 |

Every branch is res_high_po (see the note "res_xhigh_po in the leg trims"), and the wide switches are fingers written with m (see the note "Multi-finger switches at ff").

## Code sweep

The bench leg_sweep forces the pad to vdd/2 and sweeps both codes from 0 to 63 in one DC run. It prints the code nearest 800 ohm, the steps from each end to that code, the largest and the smallest relative step between neighbouring codes (taken against the lower resistance of the pair) and the resistance at codes 0 and 63. At the code for 800 ohm it also prints the data switch share and the resistance at the link's own level, with the pad at 3/4 vdd for the pull-up and 1/4 vdd for the pull-down (1.35 V and 0.45 V at tt).

Results from leg_sweep at each corner, schematic:

| corner | side | code for 800 ohm | R there (ohm) | steps from code 0 | steps from code 63 | largest step | smallest step | R at the link level (ohm) | R at code 0 (ohm) | R at code 63 (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | pull-up | 20 | 802.5 | 20 | 43 | 1.89 % | 0.55 % | 780.8 | 1080 | 560 |
| tt | pull-down | 21 | 802.3 | 21 | 42 | 1.82 % | 0.45 % | 789.4 | 1080 | 560 |
| ss | pull-up | 36 | 799.4 | 36 | 27 | 1.89 % | 0.55 % | 767.8 | 1273 | 656 |
| ss | pull-down | 45 | 800.5 | 45 | 18 | 1.78 % | 0.23 % | 770.3 | 1300 | 711 |
| ff | pull-up | 7 | 806.2 | 7 | 56 | 1.87 % | 0.48 % | 795.8 | 904 | 473 |
| ff | pull-down | 5 | 797.5 | 5 | 58 | 1.90 % | 0.67 % | 794.9 | 871 | 421 |

- Every corner keeps at least five steps at each end, against the two that finding R2 asks for. The tightest end is the pull-down at ff, because its nfet switch falls to x0.66 there.
- No step exceeds 1.90 %, and every step is positive, so both halves are monotonic at every corner. The largest step is always the first one, from code 0.
- At the link level the leg is 0.3 % to 4.0 % below its vdd/2 value, because the switches see a smaller drop. A side calibrated to 50 ohm at vdd/2 therefore lands between 48.0 and 49.8 ohm at the link level before the half-step calibration error.
- The data switch share at the code for 800 ohm moves from 17 % at tt to 21 % at ss and 14 % at ff on the pull-up, and from 14 % to 21 % and 8 % on the pull-down.

## Clock leg

The forwarded clock uses one leg with legs=4. Every MOS is m times legs and every strip legs times as wide, its head counted. The kit narrows strips under 0.69 um by 0.0672 um per um below that width, and a strip widened to 1.4 um loses the correction, so the three 0.35 um strips also grow in length by the factor stretch (1.072 at legs=4). The sweep carries a legs=4 pull-up and pull-down and prints the largest deviation of four times their resistance from the legs=1 leg over all codes (pu_legs4_error_pct, pd_legs4_error_pct).

| corner | pull-up | pull-down |
|---|---|---|
| tt | +0.72 % | +0.70 % |
| ss | +1.04 % | +0.99 % |
| ff | +0.43 % | +0.47 % |

The deviation comes from the heads, which do not scale exactly with width, and at ss also from the corner's poly width bias.

## Rows

We propose these rows on the bench, at every corner:

| row | figure | limit |
|---|---|---|
| trim_headroom_pu_low | leg_sweep.pu_steps_low | min 2 |
| trim_headroom_pu_high | leg_sweep.pu_steps_high | min 2 |
| trim_headroom_pd_low | leg_sweep.pd_steps_low | min 2 |
| trim_headroom_pd_high | leg_sweep.pd_steps_high | min 2 |
| trim_step_pu | leg_sweep.pu_max_step_pct | max 2 % |
| trim_step_pd | leg_sweep.pd_max_step_pct | max 2 % |
| trim_monotonic_pu | leg_sweep.pu_min_step_pct | min 0 |
| trim_monotonic_pd | leg_sweep.pd_min_step_pct | min 0 |

The sweep has no mismatch. The zq rows with samples cover the calibrated impedance at both levels.
