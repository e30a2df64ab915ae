# ZQ calibration

The ZQ loop sets the pull-down and then the pull-up trim code of every leg against the off-chip 200 Ω precision resistor. Four legs (legs=4, the target 800 Ω each) make 200 Ω, so a matched replica puts its node at vdd/2. A StrongARM compares the node with vdd/2 from `vref_div`, and the FSM in `rtl/wphy_zq.sv` runs a 6-bit successive approximation on its decisions. Each search runs twice, the second time with the comparator inputs swapped by `chop_switch`, and the mean code is kept, so the comparator's own offset cancels to half a step (R3). All figures below are from the schematic.

## Level

`levels/zq_cal.sp` holds the level `zq_cal`. The 200 Ω from the pad to vdd is a board part and sits in the bench.

| Instance | Cell | Use |
|---|---|---|
| Xpad | io_pad | ZQ pad |
| Xzq_legs | sst_leg legs=4 | pull-down replica on the pad, pull-up held off |
| Xrep_legs | sst_leg legs=4 | pull-up against pull-down on the replica node |
| Xenable | zq_enable | gate drive of both replicas' data switches from zq_pd_on and zq_pu_on |
| Xref | vref_div | vdd/2 |
| Xsteer | chop_switch | pad or replica node to the chop, by zq_pu_on |
| Xsteer_ref | chop_switch | the reference through the same kind of gate |
| Xchop | chop_switch | swaps the comparator inputs, by zq_swap |
| Xcompare | strongarm | clocked by zq_strobe |
| Xhold | sr_latch | holds the decision for the FSM |

| Port | Direction | Meaning |
|---|---|---|
| zq | inout | ZQ pad |
| pd_on, pu_on | in | zq_pd_on, zq_pu_on of the FSM |
| swap, strobe | in | zq_swap, zq_strobe |
| pun5 to pun0, pd5 to pd0 | in | the trim bus shared with every leg, pull-up active-low |
| high | out | zq_high: 1 when the chop's out_a is above its out_b |
| vdd, vss | | supply |

`zq_enable` is a new leaf of four inverters. Three `seg_drv` at their static codes did the same job first, but they added 105 MOS that never switch and took a run at tt from about 25 to about 35 CPU seconds.

## Loop

- Pull-down step (zq_pd_on): the steering switch passes the pad. The pad sits above vdd/2 while the replica is weaker than 200 Ω, so "above" keeps the trial bit.
- Pull-up step (zq_pu_on): the steering switch passes the replica node, where four pull-up legs at pu face four pull-down legs at the new pd. "Above" means the pull-up is too strong, so the trial bit goes.
- The FSM reads above as zq_high xor zq_swap.

A code step moves the compared node by vdd/4 times the relative step of the leg, up to 8 mV. The strobe's kickback pulls both comparator inputs down by about 100 mV while the StrongARM decides. Both inputs therefore sit behind two gates of the same size (note "ZQ comparator kickback").

## Clock and settle

The bench runs the FSM at 125 MHz, the rate of clk_word, with settle 1. A comparison then takes three cycles (24 ns), the strobe comes 8 ns after each code change, and done rises 612 ns into the run. At ss the comparator's differential input settles to 0.2 mV of its final value within 2.9 ns of a code change. The slowest case is the change from the pull-down to the pull-up step (waveforms of the zq run at ss). The bench prints the worst error at a strobe as input_error_mv, taken 50 ps before the strobe reaches a tenth of vdd and measured against the compared node minus vdd/2. Most of the 1.1 to 1.3 mV that it shows is the reference, which the kickback holds about 1 mV off vdd/2 at this strobe rate. With settle 4 the error drops to 0.6 mV, and the four runs at tt and at ss give the same codes as with settle 1 (`signoff sim signoff/wphy.toml zq --corner tt,ss --samples 0 --at settle=4`).

## Bench

`benches/zq.sh` compiles `benches/zq_cosim.sv` with `rtl/wphy_pkg.sv` and `rtl/wphy_zq.sv` in Icarus and runs `benches/zq.sp`. The wrapper puts the FSM behind one input vector (clk, rst_n, start, zq_high) and one output vector, since d_cosim gives the first node of a vector to its most significant bit. It also prints each decision (`zq_log`), each run's result (`zq_run`) and the final codes (`zq_done`) into the log. The bridges have explicit timing: d_cosim 150 ps for the flip-flops' clock to output, adc_bridge 10 ps, dac_bridge 50 ps edges. Every FSM output reaches the level through a kit `buf_2`, and zq_high goes back through a kit `buf_1`.

After the loop the bench measures one 16-segment side (sst_leg legs=16 on the same trim bus) with its pad forced: the pull-up at vdd/2 and at 3/4 vdd, then the pull-down at vdd/2 and at 1/4 vdd, 10 ns each. pullup_ohm and pulldown_ohm are the values of each half farther from 50 Ω. The bench fails if the FSM is not done, or reports a fail code, by the start of the measurement.

## Results

Corners, `signoff sim signoff/wphy.toml zq --corner tt,ss,ff --samples 0 -j 2`:

| corner | pd runs (swap 0, 1) | pd | pu runs (swap 0, 1) | pu | pull-down at vdd/2, 1/4 vdd (Ω) | pull-up at vdd/2, 3/4 vdd (Ω) | input error (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 21, 21 | 21 | 20, 20 | 20 | 50.59, 49.82 | 50.62, 49.33 | -1.29 | 25.0 |
| ss | 46, 45 | 46 | 36, 36 | 36 | 50.15, 48.31 | 50.47, 48.55 | -1.08 | 20.5 |
| ff | 4, 4 | 4 | 7, 7 | 7 | 50.80, 50.64 | 50.47, 49.81 | -1.30 | 24.8 |

Mismatch at tt, `signoff sim signoff/wphy.toml zq --corner tt --samples 10 -j 2`:

| sample | pd runs | pd | pu runs | pu | pull-down at vdd/2, 1/4 vdd (Ω) | pull-up at vdd/2, 3/4 vdd (Ω) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | 22, 23 | 23 | 22, 21 | 22 | 49.37, 48.58 | 49.60, 48.24 | 21.7 |
| 2 | 18, 23 | 21 | 24, 19 | 22 | 50.73, 49.92 | 49.56, 48.20 | 22.0 |
| 3 | 20, 24 | 22 | 21, 18 | 20 | 49.83, 49.08 | 50.68, 49.40 | 17.7 |
| 4 | 21, 22 | 22 | 23, 22 | 23 | 50.03, 49.26 | 48.80, 47.44 | 22.4 |
| 5 | 22, 20 | 21 | 20, 23 | 22 | 50.62, 49.82 | 49.43, 48.09 | 23.4 |
| 6 | 21, 20 | 21 | 19, 19 | 19 | 50.56, 49.81 | 51.24, 50.01 | 18.1 |
| 7 | 21, 25 | 23 | 22, 18 | 20 | 49.40, 48.64 | 50.75, 49.44 | 18.8 |
| 8 | 21, 20 | 21 | 22, 23 | 23 | 50.58, 49.78 | 49.01, 47.65 | 18.0 |
| 9 | 22, 23 | 23 | 20, 19 | 20 | 49.41, 48.62 | 50.81, 49.47 | 19.8 |
| 10 | 21, 24 | 23 | 21, 19 | 20 | 49.43, 48.63 | 50.78, 49.47 | 22.9 |

The two chopped runs of one sample differ by up to five codes (samples 2 and 7), so a single run would have kept an offset of up to about 2.5 codes, 4 to 5 % of the impedance. Their means give 47.4 to 51.2 Ω for the pull-up and 48.6 to 50.7 Ω for the pull-down against the specification's 45 to 55 Ω. In every sample the link level reads 1.2 to 1.4 Ω below the vdd/2 value for the pull-up and about 0.8 Ω below it for the pull-down. What spread remains also holds the mismatch between the four-leg replicas and the sixteen-leg side, which the loop cannot see.

CPU figures are user plus system time of ngspice for one run, with the machine's eight cores shared by other work.
