# Link model

The link model is a bit-by-bit C++ simulation of one byte around the Verilated logic `wphy_byte`. Eight lanes and the forwarded clock sit on the nine-pair ladder, lanes 0 to 7 on pairs 1 to 8 and the clock on pair 9 at the byte's edge. The driver is the superposition of separate rising and falling step responses of one segment, taken from ngspice on the transistor cells at the corner, so pull-up and pull-down differ, held segments are hard DC and every neighbour runs its own FFE. The real logic trims every cursor path's duty from its detector, calibrates ZQ and trains the byte on the model, and the model then estimates each lane's eye at 1e-12 at the trained codes. The program is `build/bin/wphy_model`, built by `make model` from `model/`.

## Equations

Each function of `model/superposition.cpp`, `model/tails.cpp` and `model/byte_link.cpp` is one of the equations below.

### Driver

The select codes of a lane's 32 segment sides give its cursor weights, a side counting half a segment:

- w_main, w_pre, w_post = (sides of P on the code + sides of N on the code) / 2 for codes 1, 2 and 3.
- Held level V_held = L (n_P,high - n_P,low - n_N,high + n_N,low) / 2, with L = `level_per_segment_v`.
- Parked sides (codes 0, 6, 7) add nothing.

The forwarded clock counts each of its four segments as four data segments, since a clock segment has four legs.

Bit n of a lane launches at t_n = n T + t_L + δ_TX [e(n) = fall], with T = 500 ps and t_L = `launch_s`. Its launching ck1g source edge e(n) is rising when (n T + t_L) mod 1 ns = 0 and falling otherwise, and a bit launched on a rising edge takes the even responses. δ_TX is the lane's TX duty shift, D(c) - D_table(16) of the duty section below as a share of 1 ns, because the edges run holds the cursor paths at code 16 with no mismatch.

A change of the bit stream b at n in direction d (rise when b_n = 1) adds

g_n(t) = w_main s_{d,e(n)}(t - t_n) + w_pre s_{-d,e(n-1)}(t - t_{n-1}) + w_post s_{-d,e(n+1)}(t - t_{n+1})

where s are the segment step responses onto the victim pair. The pre cursor sends the next bit inverted and so changes one slot earlier and the other way, and the post cursor sends the previous bit inverted.

### Superposition

The differential far-end voltage of victim pair p is

v_p(t) = Σ_streams [ V_settled(b_{N+2}) + Σ_{n=N-K+1}^{N+2} [b_n ≠ b_{n-1}] (g_n(t) - g_n(∞)) ],  N = floor((t - t_L) / T)

with V_settled(b) = (b - 1/2) (s_rise(∞) - s_fall(∞)) / 2 (w_main - w_pre - w_post) + V_held, and K the slots after which every step stays within 2 µV of its final value. Each transition adds only what it has still to move, so a transition not yet arrived takes its whole step back off the level of the newest bit, and one that has settled adds nothing.

A rise and a fall between the same two levels must end equal and opposite. Before use, half the sum of their finals is taken out of both steps of each edge and offset as a ramp over the table, because a block run that takes its steps one after another leaves each with the slow tail of the one before (note "Unequal step finals in the block-run tables").

The response of pair p to a stream on pair q is the edges table's column for offset p - q. An offset missing from the table takes its mirror (a uniform ladder is reciprocal), and offsets beyond the table give nothing. The bench aggressors of the four-pair ladder use `agg_rise_m1` and `agg_rise_p1` with the falling step the negative of the rising one, and the aggressor above the DQ pair reaches the clock pair through `agg_rise_m1`, as one pair below it.

### Samplers

Clock period m holds the even sample after the m-th clk rising edge and the odd sample after the following clkb rising edge:

- t_even(m) = m · 1 ns + t_clk + c · 31.25 ps + t_ap + Δ_rise(m) + j
- t_odd(m) = t_even(m) + ((t_clkb - t_clk) mod 1 ns) + δ_RX + (g_fall - g_rise) δ_CK + Δ_fall(m) - Δ_rise(m)

with t_clk = `clk_rise_s`, t_clkb = `clkb_rise_s`, c the phase code, t_ap = `aperture_s`, δ_RX the lane's RX duty error and j a random jitter draw. t_even also carries g_rise δ_CK. δ_CK is the clock path's duty shift against code 16 as a time, and g_rise and g_fall are the moves of the far-end clock's rising and falling crossings per second of that shift, found once from the own-pair steps by superposing a settled clock pattern with its falling-edge launches 10 ps late and 10 ps early. clk_rx is AC-coupled, so the crossings are taken about the pattern's own mean over a period. The mean follows the duty, so g_fall - g_rise is below 1 (0.27 for a single-pole channel of 300 ps in test_model_duty, and 0.8 for a lossless line with 100 ps edges), where slicing at zero gave more than 1 on a channel that passes the DC part better than the fundamental. Crosstalk on the clock pair at its far-end crossing moves the clock edge: Δ_rise = -v_9(t_cross) / S for a rising crossing and Δ_fall = +v_9(t_cross) / S for a falling one, with S = `clk_slope_v_per_s`. The far-end crossing is placed where the own-pair step of a data segment crosses its midpoint after the phase-coded ck1g edge, and the clock receiver's delay is the rest of `clk_rise_s` (or `clkb_rise_s`) modulo 1 ns.

The StrongARM weighs its input over its aperture. The model applies a Gaussian weight with σ = `aperture_width_s` / 2.563 (10 to 90 % of its cumulative) to every step response seen by a sampler, and decides b̂ = [v(t) + n - V_os > 0] with n a noise draw and V_os the lane's sampler offset.

### Tails

For the estimate, sample i of a sampler at offset τ from its instant has the simulated value v_i(τ) and slope v'_i(τ), with ISI and crosstalk as simulated and the clock crosstalk of its period applied. Gaussian noise σ_n and random jitter σ_j through the slope widen it:

BER(τ) = (1/M) Σ_i Q( ±(v_i(τ) - V_os) / sqrt(σ_n² + (v'_i(τ) σ_j)²) )

with + for a sent one. The eye edges are where BER(τ) rises through 1e-12 on each side of τ = 0, found by interpolating log BER. The byte's timing margin is

margin = 2 min over lanes and samplers of min(-τ_left, τ_right), in UI,

and a sampler whose BER at its instant is over 1e-12 gives 0. The dual-Dirac split fits each tail between BER 1e-6 and 1e-15 with BER = (ρ/2) Q((τ - μ_L)/σ_L) on the left and (ρ/2) Q((μ_R - τ)/σ_R) on the right, ρ = 0.5, and gives DJ = UI - (μ_R - μ_L) and RJ = (σ_L + σ_R)/2.

### Duty trims and detectors

Path k (lanes 0 to 7, the clock path 8) at trim code c has the duty error

D_k(c) = D_table(c) + m_k

in per cent of 1 ns, with D_table the main or clock column of `duty.txt` and m_k its mismatch draw (Assumptions). Its detector follows the duty it sees with the detector's own time constant τ = `det_tau_s`, one step each half clk_word period:

V_k ← V∞ + (V_k - V∞) exp(-4 ns / τ),  V∞ = G D_seen + V_off

with G = `det_v_per_pct` and V_off = `det_offset_v` for a lane's main path, whose segments are parked in the duty step, or `det_offset_clock_v` for the clock path, which drives its live clock segments. A lane's detector sees D_k(c) while the last 32 bits on its line are the clock pattern with its ones in slots launched by rising ck1g edges, -D_k(c) with them on falling edges, and otherwise 100 (share of ones - 1/2), so it starts from a rail at reset and a lane that sent no clock pattern would read as one. The clock path always sends the clock pattern. With `duty_on` the comparator reads the bus: zq_high = [V + V_cmp > 0] with zq_swap 0 and [-V + V_cmp > 0] with zq_swap 1, V the detector that `duty_sel` names and V_cmp the ZQ comparator's own offset, since it is the same StrongARM. Every change of a trim moves its path's duty on the line at once. The half-period steps let the model follow a pair of neighbouring trims that the duty search alternates on the falling clk_word edge, with its ripple at the rising edge where the comparator is strobed.

D_table is the delay of out's edge after a ck1g rise less that after a fall. Codes above 16 load gate_p and delay the launches from rising ck1g edges, codes below 16 load gate_n and delay those from falling edges, so a lane at shift s = D_k(c) - D_table(16) has its bits from rising edges launched max(s, 0) later and those from falling edges max(-s, 0) later, in units of 1 ns / 100. The clock pattern's far end falls after a rising ck1g edge, and the model's clock stream, 1 on even bits, rises there, so for the clock path the same shift s moves the stream's launches from falling edges, which make its falling crossings and time the odd samplers.

### ZQ loop

With four replica legs of resistance R(code) from the leg table:

- Pull-down step (`zq_pd_on`): V = VDD R_pd/4 / (200 Ω + R_pd/4).
- Pull-up step (`zq_pu_on`): V = VDD R_pd / (R_pu + R_pd).
- `zq_high` = [V + V_cmp > VDD/2] with `zq_swap` 0 and [VDD/2 + V_cmp > V] with `zq_swap` 1.

The comparator evaluates on each `zq_strobe` and holds its decision until the next one. Its offset V_cmp is drawn from the sampler's spread (σ = 20/3 mV, seed `--zq-seed`).

## Inputs

The model reads the block-run tables of one corner from one folder. Every reader stops with the file and line on a missing file, column or key, a short or long row, a value that is not a number, a time that does not increase or an empty table.

| File | Contents | Used for |
|---|---|---|
| legs.txt | `code pu_ohm pd_ohm`, 64 codes, one leg at the pad at vdd/2 | ZQ loop |
| edges.txt, edges.keys | one segment's far-end steps, `rise`/`fall` × `even`/`odd` × pair offset, 1 ps grid to 12 ns or more; `launch_s`, `pu_code`, `pd_code`, `pairs`, `own_pair`, `level_per_segment_v` | driver and coupling |
| clock.keys | `clk_rise_s`, `clk_fall_s`, `clkb_rise_s` (mod 1 ns, phase code 0), `clk_slope_v_per_s`, `clk_far_amplitude_v` | sampler clocks |
| sampler.keys | `aperture_s`, `aperture_width_s`, `decision_s` | sampling instant, aperture, output timing of the waveform |
| aggressor.txt, aggressor.keys | `agg_rise_m1`, `agg_rise_p1`; `agg_far_cross_s`, `dq_far_cross_s` (four-pair ladder only) | bench aggressors of the lane comparison |
| duty.txt, duty.keys | `code main_duty_pct clock_duty_pct`, 32 codes; `det_v_per_pct`, `det_offset_v`, `det_tau_s` | duty trims and their detectors |
| duty_spread.keys | `samples`, `tx_duty_mean_pct`, `tx_duty_sigma_pct`, `rx_duty_mean_pct`, `rx_duty_sigma_pct`, `rx_duty_bound_pct` | TX and RX duty errors (`byte` only) |

The duty table must have its 32 codes in order, stay within ±50 % and rise from code 0 to code 31, and the detector keys must give a positive gain of at most 1 V a per cent, an offset within 1 V and a time constant between 0 and 10 µs. The edges table must settle: each own-pair step must end within 5 % of ±2L and move by less than 1 % of 2L in its last nanosecond. The segment responses hold only at the trim codes of the edges run, so the program stops when the logic drives the segments at other codes. The duty spreads must come from at least two samples, with both sigmas above 0 (a zero spread means no mismatch was drawn), every figure within ±50 % and the RX bound equal to the mean's magnitude plus 3σ; `byte` stops without the file.

The duty mismatch run (`duty_mismatch` in `benches/block_runs.sh`, deck `benches/blocks/duty_mismatch.sp`) runs ten ngspice samples at the corner, seeds 1 to 10, with the kit's mismatch switch turned on in the corner's header. Each sample holds the clock-pattern cursor_path at trim code 16 on the clock segments at the run's leg codes, with its detector, and clk_rx driven as the clock_duty_mismatch row drives it (0.3 V amplitude through 25 Ω a side, both samplers as load), for 6 ns. Both duties are taken over the two periods after 3 ns, and `block_table duty-spread` turns the ten samples into the keys.

## Assumptions

Everything below is printed with each estimate.

| Item | Value | Reason |
|---|---|---|
| random jitter | 2 ps rms, on every sampling instant | the architecture's budget |
| input-referred noise | 1 mV rms | about three times the StrongARM's estimated input-pair noise (0.26 to 0.37 mV), to cover the rest of the receiver |
| sampler offset | drawn per lane with σ = 20/3 mV, the worst lane then set to 20 mV with its sign (R4) | sampler row's limit |
| TX duty error | what the logic's trims leave: the duty table at each path's code plus its mismatch draw, drawn with σ = `tx_duty_sigma_pct` of the duty mismatch run, the worst lane then set to 3σ with its sign and the clock path at 3σ | the clock-pattern cursor_path's spread at the corner (V1); the trims correct it like every other code |
| RX duty error | ± the larger of 1 % and `rx_duty_bound_pct` (\|mean\| + 3σ of clk_rx in the duty mismatch run) on clkb against clk, - on even lanes | the larger of the row's limit and clk_rx's spread at the corner (T6) |
| seeds | sampler offsets 0x0ff5e7, noise and jitter 0x9015e, duty mismatch 0xd0d1, ZQ comparator 0x2a11 | fixed |

The RX signs alternate between lanes, so the clock trim, which sees what the lanes share, cannot take them out and one phase code cannot centre every odd eye.

The model also makes these approximations:

- A parked segment adds nothing. The rise in source impedance that parking causes is not modelled, because the responses were taken with the other fifteen segments driving.
- Each lane couples to its neighbours as the edges run's driven pair does (translation along the ladder), and a missing offset takes its mirror.
- The pre and post cursor paths launch on the same ck1g edges as the main one, with its delay.
- The clock pair crosses at its far end as a data segment's own step does, and its own crossing times come from `clock.keys` without crosstalk.
- A change of select codes or phase takes effect at once on the whole bit history; the channel's settling after a change is not simulated.
- Within a sample the clock shift and the jitter draw act through a second-order expansion of the sampled voltage about the instant.
- The leg table's resistance at vdd/2 holds at every node voltage of the ZQ loop.

## Harness

`model/harness.cpp` drives `wphy_byte` with clk_ser at 4 ns and clk_word at 8 ns, their rising edges aligned, and one call a clk_word period:

1. Present rx_word, then the shared rising edge.
2. Read `d` (line bits 8e to 8e+7 of clk_ser edge e, d[0] first) and apply `sel`, `clk_sel`, `phase`, `pun` and `pd` where they changed. On `zq_strobe` the comparator decides and holds `zq_high`.
3. The falling clk_ser edge, the middle clk_ser rising edge with its `d`, and the last falling edge.

rx_word of clk_word edge w holds the 16 decisions of clock periods 8(w-2) to 8(w-2)+7 in time order, even sampler in the even bits. Two windows of delay keep every sample on bits already read from `d`. The logic's checker then finds a loop delay of 42 line bits at tt (LATENCY_n = 13), inside its window of 16 to 140. A parked clock leaves both samplers holding their last decisions.

Registers are written with `reg_we` for one clk_word cycle (register map in the logic's README, repeated once in `model/harness.hpp` for the model and the logic bench). A read through `reg_rdata` takes two clk_word cycles, because the address and the read data are registered. STATUS, ERRORS_n and LATENCY_n are taken from the byte's own signals instead, with no clock (Verilator's public access to `status_word`, `errors` and `latency`), because the harness records them at point boundaries and several in one cycle. Training is started with CTRL = 0x0001, ZQ alone with CTRL = 0x0007 and DUTY[15] set, since `wphy_model zq` has no detectors, and STATUS is polled every 64 cycles. The harness reads `trim_main` and `trim_clock` after every rising and falling clk_word edge and passes a changed code to its path's duty on the line and at its detector, and a run without a duty table stops if the logic moves a trim from 16.

### Pattern tables

Sampling instants of one sampler lie on a 1 ns grid at a fixed phase, so each stream's contribution depends only on its bits in reach. The model tabulates it by pattern, six slots a table (128 entries of value, slope and curvature), and a sample is a few table reads a stream. A table is rebuilt when the phase changes, reweighed from its unit responses when the cursors change and refreshed when only held segments change. The forwarded clock's 1010 pattern is the same at every instant and becomes a constant, and a stream that moves a victim by less than 20 µV is left out. A unit test holds the tables to the direct sum.

## Estimate

After training, each lane sends PRBS15 (x^15 + x^14 + 1, lane l starting 4093 l bits into the sequence) through `word` at the trained codes, 32,767 bits a lane. Each sampler's bit is the one that best matches its noiseless decisions at its instant. The offsets τ run from -0.6 to +0.6 UI in 2 ps steps, and at each offset every sampled bit of every lane adds its Q term.

## Lane comparison

`wphy_model lane` sets up the lane bench on the four-pair ladder: lane 0 on pair 2 with LANES = 0x01, the bench aggressors on pairs 1 and 3 sending PRBS7 from seeds 0x5a and 0x33, and the forwarded clock on pair 4. The aggressors launch at launch_s + `dq_far_cross_s` - `agg_far_cross_s` plus n UI, as the lane bench does (V2). Training runs under the transistor lane's own conditions (no jitter, noise, offset or mismatch), and the program prints the trained codes, `trim_main` and `trim_clock` among them, for the lane bench to set on the transistor lane's cursor paths.

With `--wave FILE` it writes the waveform under exactly the transistor lane's conditions: the given or trained codes (`--trim-main` and `--trim-clock` go with `--pre`, `--post` and `--phase` and default to 16), the sent bits of `--bits` with the last word repeated after them (as the word sources hold it), aggressors holding their last bit after 16 more bits, and no jitter, noise, offset or duty error. The columns are `time vdiff clk q_even q_odd` on a 2 ps grid, vdiff at the far-end pads without the aperture weight, clk from 0 to vdd with 50 ps edges at the crossings, and each q changing `decision_s` after its sampler's clock edge. `lane_measure` reads it as it reads the transistor lane (R7).

On the four-pair block runs at tt (a scratch bench of the model's run folder calling the block-run script with `--ladder long4 --pu 20 --pd 21`), training under those conditions gives pre 0, post 3 and phase 13, with no errors in the last point, and `lane_measure` reads the model's waveform at those codes as 0 errors in 306 bits, an eye of 512.7 mV and 0.621 UI. At the transistor lane's hand-set codes (pre 0, post 4, phase 14) it reads 516.6 mV and 0.589 UI, where the transistor lane's README run gave 457.3 mV and 0.570 UI; the lane bench makes the comparison itself on one run.

## Commands

| Command | What it does |
|---|---|
| `wphy_model zq --legs FILE` | ZQ by the logic on the leg table; prints pu_code and pd_code, fails on a range end |
| `wphy_model byte --blocks DIR [--trace FILE] [--bathtub FILE]` | ZQ, training and the 1e-12 estimate of eight lanes on the nine-pair tables |
| `wphy_model lane --blocks DIR --bits FILE [--mode long\|short] [--wave FILE] [--pre P --post Q --phase F --trim-main M --trim-clock C]` | the lane bench's setup; trains, or takes the codes given, and writes the waveform. With `--mode short` the logic trains in short mode and the waveform uses the short map, on blocks from `block_runs.sh --mode short` |
| `bash benches/model.sh` | the `model` bench: leg run, ZQ, edges, clock, sampler, duty and duty mismatch runs at those codes, then `byte` |
| `python3 scripts/plot_training.py TRACE` | error-free points of each tap setting and the phase ranges of each lane with their overlap |
| `python3 scripts/plot_bathtub.py BATHTUB` | bathtubs of every sampler at the trained phase |

`byte` prints timing_margin_ui, lanes_trained, rj_rms_ps, noise_rms_mv, offset_3sigma_mv, the measured spreads tx_duty_sigma_pct, rx_duty_sigma_pct and rx_duty_mean_pct with duty_mismatch_samples, each lane's trim_main_n, mismatch and residual TX duty, trim_main and tx_duty_error_pct of the lane whose residual is largest, trim_clock with the clock path's mismatch and TX duty, clock_skew_half_codes (the logic's last clock pass), clock_crossing_gain, rx_duty_error_pct and each lane's signed rx_duty_error_pct_n, pu_code, pd_code, phase_code, pre_n, post_n, fail_code and its name, each lane's odd less even eye centre (eye_centre_skew_ps_n, each against its own sampler's instant, and the worst as eye_centre_skew_ps), each lane's sampler offset, last-point errors and loop delay, the bits simulated, each sampler's 1e-12 eye width, margin, DJ and RJ, and the CPU of training and estimate with the CPU per lane-bit of training.

## Results

From `signoff sim` of the bench `model` at each corner (block runs on the schematic, then the model), 32,766 bits a lane in the estimate. The duty block run does not exist yet, so these runs took a trial duty table in its place, written by a copy of the bench in the model's run folder: the cursor bench's duty error at code 16 at the corner (-0.72 % at tt, -0.73 % at ss, -0.50 % at ff) for both paths, 0.5 % a code, a detector of 36 mV a per cent with no offset and a time constant of 100 ns. The trims and margins below hold for that table only.

| Figure | tt | ss | ff |
|---|---|---|---|
| timing_margin_ui (row: at least 0.3) | 0.395 | 0.358 | 0.338 |
| worst sampler | lane 7, odd | lane 3, even | lane 4, odd |
| lanes_trained, fail code | 8, 0 | 8, 0 | 8, 0 |
| trim_main of lanes 0 to 7 | 17 17 17 18 9 16 18 19 | 17 17 17 18 9 16 18 19 | 16 16 17 17 9 16 17 18 |
| worst TX duty left (tx_duty_error_pct) | -0.285 %, lane 2 | -0.291 %, lane 2 | -0.334 %, lane 7 |
| trim_clock, clock path's TX duty | 30, +2.17 % | 29, +1.66 % | 29, +1.89 % |
| clock_skew_half_codes after the clock step | 0 | 0 | 0 |
| worst odd less even eye centre | -22.7 ps | +22.3 ps | +20.9 ps |
| clock_crossing_gain | 1.745 | 1.784 | 1.711 |
| pu, pd, phase | 20, 21, 15 | 36, 45, 12 | 8, 5, 16 |
| CPU | blocks 538 s, model 58 s | blocks 467 s, model 63 s | blocks 511 s, model 64 s |

Runs /work/runs/dutylogic/trial/tt2, ss and ff. Lane 4 carries the 3σ draw of +4.11 % and trims to code 9, and the clock path's 3σ draw of -4.11 % with its -0.7 % at code 16 takes the duty step to code 25 or 26, from where the clock step moves it 3 to 5 codes further to cancel clkb arriving 42 to 46 ps early at the samplers. The clock trim therefore ends within one or two codes of its limit, so the trim's range is the first thing to check when the duty block run arrives. The RX duty errors of ±1.18 % alternate between lanes and stay, and they set the spread of the eye centres. Before the trims, with the TX duty error fixed at 4.14 %, the same bench gave 0.136, 0.101 and 0.204 UI.

On the lane bench's own tables at tt (the four-pair block runs of run /work/runs/me/lane_tt with the same trial duty table, no mismatch), training gives trim_main 17 and trim_clock 23, and `lane_measure` reads the model's waveform at pre 0, post 3 and phase 15 with the even and odd eye centres 64.6 and 61.6 ps after their clock edges, where at code 16 on both paths they sat 49.3 and 106.2 ps after them.

## Speed

Training by the logic on the nine-pair tables runs 210,000 to 214,000 clk_word cycles, about 3.4 million line bits a lane, of which the duty step takes about 6,000 cycles and the clock step 3,600 to 10,700. It took 27 to 30 CPU seconds (1.0 to 1.1 µs a lane-bit) and the estimate 30 to 34 s, with other simulations sharing the machine. On an idle share the training took about 14 s and the estimate 15 s before the duty trims (note "Model speed").
