# Duty spreads of the model from its own mismatch runs

The model bench now measures the duty spreads that the byte assumes. Until this change every corner took 1.18 % of RX duty error and 1.37 % of TX duty sigma, typed into `wphy_model` as defaults from mismatch runs of older circuits at tt. Since then clk_rx was resized and the cursor_path split rebuilt with a trim, so neither figure described the present blocks or any corner but tt.

## Design

The block-run script has a run `duty_mismatch`, which the model bench calls with the edges, clock, sampler and duty runs at the codes that ZQ found. It makes ten ngspice runs at the bench's own corner, seeds 1 to 10, each with the corner's header and the kit's mismatch switch turned on. A run keeps its draw across reset, so every sample is its own ngspice run. Each sample holds two circuits:

- the clock-pattern cursor_path at trim code 16, fed from its own kit buffer, driving the forwarded-clock segments at the run's leg codes with its detector attached, as in the duty block run
- clk_rx as the clock_duty_mismatch row drives it, 0.3 V amplitude at 0.9 V common mode through 25 Ω a side, with both samplers and their latches as load

The transient is 6 ns. Both duties are taken over the two periods after 3 ns. At tt the cursor path's duty still drifts by about 0.01 % a nanosecond there, the same in every sample, and clk_rx is settled to 0.1 ps from its second period. A measure that finds no edge stops the run.

`block_table duty-spread` reads the ten sample files and writes `duty_spread.keys` with the mean and sample sigma of each duty and the RX bound, the larger magnitude of mean - 3σ and mean + 3σ. A missing or garbled sample, fewer than two samples, a duty beyond 50 % or samples that all agree (no mismatch drawn) fail the run and so the bench. `wphy_model byte` reads the keys from the block folder and stops without them, and no spread is typed in the model any longer.

The model uses the spreads as the architecture's Model section states:

| Error | Drawn as | From the run |
|---|---|---|
| TX, each lane's main path | normal draw with σ, the worst lane set to 3σ with its sign, then trimmed by the logic | `tx_duty_sigma_pct` |
| TX, clock path | 3σ with a drawn sign | `tx_duty_sigma_pct` |
| RX, each lane | ± the larger of 1 % (the row's limit) and the bound, the sign alternating by lane | `rx_duty_bound_pct` |

The bench prints tx_duty_sigma_pct, rx_duty_sigma_pct, rx_duty_mean_pct and duty_mismatch_samples beside rj_rms_ps, noise_rms_mv and offset_3sigma_mv, and each lane's signed RX error as rx_duty_error_pct_n. The logic bench keeps fixed spreads of the old size in its cases, so its synthetic results do not move with the circuits.

## Results

Model bench at each corner, block runs on the schematic with the extracted cursor_path (runs h_m2/model_tt, h_m2/model_ss and h_m2/model_ff, `signoff sim signoff/wphy.toml model --corner C`). The runs before the change are stateye_model_tt, _ss and _ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| TX duty at code 16, mean and sigma of 10 samples | -0.424 %, 0.947 % | +0.366 %, 1.669 % | -0.751 %, 0.618 % |
| RX duty of clk_rx, mean and sigma of 10 samples | +0.014 %, 0.180 % | +0.149 %, 0.185 % | -0.183 %, 0.180 % |
| RX bound (mean's magnitude + 3σ) | 0.554 % | 0.703 % | 0.724 % |
| RX error in the model, each lane | ±1.000 % | ±1.000 % | ±1.000 % |
| TX mismatch of the worst lane, clock path | +2.840 %, -2.840 % | +5.008 %, -5.008 % | +1.854 %, -1.854 % |
| lanes trained | 8 | 8 | 8 |
| phase code, clock trim | 14, 23 | 13, 22 | 16, 25 |
| timing margin | 0.2395 UI (0.2700 before) | 0.3118 UI (0.3132 before) | 0.2691 UI (0.3007 before) |
| CPU of the duty mismatch run | 182 s | 174 s | 228 s |

TX duty error left by the trims at each lane (tx_duty_residual_pct_n, per cent):

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.578 | 1.521 | 1.295 | 1.180 | 1.587 | 1.772 | 1.224 | 0.763 |
| ss | 0.448 | 0.349 | -0.050 | 1.253 | 0.680 | 0.790 | 1.330 | 0.517 |
| ff | 1.761 | 1.724 | 1.577 | 1.502 | 1.484 | 1.888 | 1.530 | 1.926 |

The main trims the logic set were 18 on every lane but lane 4 (15) at tt, 16 or 17 with lane 4 at 12 at ss, and 19 with lane 4 at 16 and lane 7 at 20 at ff.

The RX spread of clk_rx is about 0.18 % at every corner, so its bound stays under the row's 1 % and the model keeps ±1 % on every lane. The TX spread is 0.95 % at tt and 0.62 % at ff, against the 1.37 % typed before, and 1.67 % at ss, larger than any figure the model had used. The ss sample with seed 3 alone reads +3.48 %.

At tt the margin fell from 0.2700 to 0.2395 UI although the TX spread is smaller. Training chose phase code 14 and clock trim 23, where the earlier run chose 15 and 25, and at code 14 the even eyes of lanes 1 to 6 lost 0.07 to 0.13 UI while the odd eyes of lanes 1, 3 and 5 gained. At ff the margin fell from 0.3007 to 0.2691 UI, with phase code 16 and clock trim 25 against 17 and 30, and again the even eyes lost most (lane 5's from 0.394 to 0.269 UI). The TX residuals that the trims leave moved little: 0.76 to 1.77 % at tt against 1.11 to 1.79 % before, and 1.48 to 1.93 % at ff against 1.37 to 1.96 %. They sit near 1.5 % whatever the draw, which points at the detector loop rather than at the spread. The margin therefore moves by more with one phase code of the training's choice than with the spreads themselves.

## Status

With these spreads alone the row timing_margin was missed at tt (0.2395 UI) and at ff (0.2691 UI), and met at ss (0.3118 UI). Together with the FFE tie rule of note "FFE ties on the statistical eye" and the duty search's nearer code, the same bench gives 0.3338, 0.2802 and 0.3567 UI at tt, ss and ff (runs me_int/model_tt, me_int/model_ss and me_int/model_ff). The row stays in `signoff/pending` at ss and is not eased.

## CPU

A sample costs 15 to 26 CPU s (about 3 s of loading and 6 ns of transient), so the run adds 174 to 228 CPU s a corner to a bench of 1,081 (ss) to 1,376 (ff) CPU s in these runs, with other simulations sharing the machine. The clk_rx_mismatch row's own 12 ns window would have cost about twice as much, and the cursor bench's 34 ns run with its trim search takes about 260 CPU s a sample at tt (note "Duty trim").
