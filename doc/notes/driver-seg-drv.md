# Segment driver

seg_drv turns the static select code and the three cursor streams into the two switch gates of its leg, pg for the pull-up data switch and ng for the pull-down one. The trim codes go to the leg directly and do not pass through it. The selected pin reaches a node called data through a two-level pass tree, is buffered once, and then splits into a gate branch for each switch.

```
main   ─┐ sel2                 sel1
sel0_n ─┴─► main_mux ─────────┐
pre    ─┐ sel0                ├─► data ─► data_n ─┬─► NOR(park) ───► pg_n ─► pg
post   ─┴─► tap_mux ──────────┘                    └─► NAND(enable) ─► ng_n ─► ng
```

## Ports

| port | direction | function |
|---|---|---|
| main, pre, post | in | cursor streams at 2 Gb/s. pre and post come from the complement outputs of their cursor_path, so the segment sends them inverted |
| sel2, sel1, sel0 | in | static select code from the register block |
| pg | out | gate of the pull-up data switch, low turns it on |
| ng | out | gate of the pull-down data switch, high turns it on |
| vdd, vss | supply | |

The parameter legs is 1 for a data segment and 4 for a clock segment, which drives one legs=4 leg. Every device, the static decode included, carries m={legs}.

## Select codes

| sel | use | data | park | pg | ng |
|---|---|---|---|---|---|
| 0 | park | main | 1 | high | low |
| 1 | main | main | 0 | NOT main | NOT main |
| 2 | pre | pre | 0 | NOT pre | NOT pre |
| 3 | post | post | 0 | NOT post | NOT post |
| 4 | high | 1 | 0 | low | low |
| 5 | low | 0 | 0 | high | high |
| 6, 7 | park | pre, post | 1 | high | low |

sel2 picks main or the static level sel0_n, which is 1 for sel 4 and 0 for sel 5. sel0 picks pre or post, and sel1 picks between the two mux nodes. park is built from pass gates on the select bits (NOR(sel1, sel0) while sel2 is low, sel1 while it is high), and enable is its complement. Every cursor pin passes two gates of the same size, so seg_drv inverts no path more than another and main, pre and post reach the pad within 1.6 ps of each other.

## Timing

Each gate branch turns its switch off through a single device and on through a two-high stack, with the static park or enable device at the rail end of the stack so that its node stays charged.

- For a rising pad, data_n falls. The NAND pfet raises ng_n and the ng inverter pulls ng low at once. The NOR pfet stack raises pg_n more slowly, so pg falls afterwards.
- For a falling pad, data_n rises. The NOR nfet drops pg_n and the 7.2 um pfet of the pg inverter pulls pg high. The NAND stack, a minimum nfet on data_n above the wide enable nfet, drops ng_n later.

Break before make is read on the switch gates, each taken 0.45 V from its own rail. The falling pad is the costly side, because pg must cover three quarters of its swing before ng may cover the first quarter of its own. That sets the pfet of the pg inverter.

The select gates couple their gate nodes in proportion to their width, so the static decode scales with legs like the rest. With the decode left at legs=1, a legs=4 driver showed 16 ps between its rising and falling delays against 3 ps (seg_drv_legs4 with an unscaled decode, tt, schematic).

## Results

Each segment in the bench seg_drv is one seg_drv and one sst_leg into 800 ohm to vdd/2 and 12.5 fF, one sixteenth of the 50 ohm side and of the 200 fF pad. The bench holds segments on main (trim code 42), pre (21) and post (63), at high and low, and parked at sel 0, 6 and 7. Each cursor pin is driven from a 50 ohm source through a two-stage bench buffer with 60 fF of load, its pfets sized for equal rise and fall. The edge, delay, make and energy figures come from the segment on main, whose driver has a supply of its own. seg_drv_legs4 holds a segment on main and a parked one with legs=4, each into one legs=4 leg, 200 ohm and 50 fF, behind a bench buffer four times as wide and as loaded.

Results from seg_drv at each corner, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| function and park errors | 0, 0 | 0, 0 | 0, 0 |
| pad rise, 20-80 % (ps) | 51.5 | 67.1 | 40.0 |
| pad fall, 20-80 % (ps) | 52.8 | 78.0 | 39.2 |
| delay main to pad, rising (ps) | 340.9 | 458.7 | 257.5 |
| delay main to pad, falling (ps) | 337.4 | 459.3 | 258.9 |
| rise against fall delay (ps) | 3.5 | 0.6 | 1.4 |
| pull-down off ahead of pull-up on (ps) | 7.6 | 12.0 | 3.7 |
| pull-up off ahead of pull-down on (ps) | 14.6 | 38.2 | 3.7 |
| pre and post against main (ps) | 1.5 | 1.6 | 1.6 |
| pre path at code 21, rise against fall (ps) | 7.3 | 2.9 | 2.5 |
| post path at code 63, rise against fall (ps) | 12.7 | 10.9 | 6.8 |
| crossing against mid-swing (mV) | -62.1 | 4.7 | 34.4 |
| input capacitance, selected pin (fF) | 8.65 | 8.21 | 8.56 |
| input capacitance, half-selected pin (fF) | 4.50 | 4.78 | 4.18 |
| input capacitance, idle pin (fF) | 0.77 | 0.84 | 0.69 |
| driver energy per pad edge (fJ) | 144.2 | 132.1 | 157.2 |

Results from seg_drv_legs4 at each corner, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| function and park errors | 0, 0 | 0, 0 | 0, 0 |
| pad rise, 20-80 % (ps) | 51.7 | 67.2 | 40.3 |
| pad fall, 20-80 % (ps) | 53.0 | 78.0 | 39.7 |
| delay main to pad, rising (ps) | 341.0 | 458.9 | 257.7 |
| delay main to pad, falling (ps) | 337.8 | 459.9 | 259.2 |
| rise against fall delay (ps) | 3.2 | 1.0 | 1.5 |
| pull-down off ahead of pull-up on (ps) | 7.6 | 12.0 | 3.8 |
| pull-up off ahead of pull-down on (ps) | 14.7 | 38.2 | 3.8 |
| crossing against mid-swing (mV) | -20.9 | 7.2 | -17.7 |
| input capacitance (fF) | 34.5 | 32.7 | 34.2 |
| driver energy per pad edge (fJ) | 574.3 | 525.8 | 626.5 |

Notes on the figures:

- The pre and post segments differ from main only through their trim codes. At code 63 the two halves of the leg differ most, which widens the gap between rising and falling delays.
- The crossing takes the rising and the falling pad edge, each aligned at its own input crossing, as the two sides of the pair.
- The gap between rising and falling delays depends on the edge at the pin. With the bench buffer load moved from 20 fF to 150 fF (pin rise 28 to 116 ps, 20-80 %) it grows from 1.6 to 12.0 ps (segment on main alone, tt, schematic).
- The energy is taken from the driver's own supply over ten edges of main. At tt, 62 fJ of the 144 fJ charge the two switch gates of the leg (27.7 fF effective on pg, 10.3 fF on ng, leg driven by gate steps, tt, schematic). By stage, the data buffer takes 17 fJ, the pg NOR 27 fJ, the pg inverter 60 fJ, the NAND 13 fJ and the ng inverter 26 fJ (segment on main alone with a supply for each stage, tt, schematic).

## Input capacitance

Input capacitance is the charge into the pin over one rising edge, over vdd. A selected pin drives both of its pass gates and the data buffer. A half-selected pin has its first gate on and its second off, so it stops at its mux node, and an idle pin sees only its own off gate. The load on a cursor_path output therefore depends on the tap setting. In long mode with pre 1 and post 4, one side of a data slice puts about 120 fF on the main output, 20 fF on pre and 85 fF on post, plus wire. A clock cursor_path output drives four legs=4 pins, about 140 fF.

## Device count

| cell | MOS | other |
|---|---|---|
| seg_drv | 41 (15 in the static decode, 12 in the pass tree, 14 in the data buffer and gate drive) | 14 wire capacitors |
| sst_leg | 14 (2 data switches, 12 static trim switches) | 14 res_high_po, 15 wire capacitors |

## Open points

- seg_drv holds 41 MOS, one over the aim of 40. A pull-down branch built as an inverter and a NOR on park would save the enable inverter, but it cost about 6 fJ more per edge at ss and ff (sizing runs on the same leg, schematic).
- In long mode at tt, 32 data drivers at half an edge a bit take about 2.3 pJ/bit and 8 clock drivers at one edge a bit about 4.6 pJ/bit, against 1.0 pJ/bit in the budget table.
- A parked segment still passes a cursor stream to data (main at sel 0, pre or post at sel 6 and 7), so its data buffer and the gate inputs keep switching.
- The select pins carry the gates of the pass tree. At legs=4 the register outputs on sel2 to sel0 see four times the coupling of a data segment.
