# Statistical eye of the model

The model's 1e-12 eye is now a statistical eye with independent, equiprobable bits on every lane. It replaces the bathtub that was averaged over one PRBS15 run with the lanes 4,093 bits apart. That run held 32,767 joint patterns, and the rare ISI and crosstalk patterns that set a 1e-12 edge were mostly missing from it. The PRBS15 run is kept to find the bit that each sampler decides and its agreement with that bit. Training is untouched and runs before the estimate.

## Sample distribution

For each sampler and each offset from its instant, the pattern tables give every stream's terms at the sampler. These are the settled level by the newest bit and, for each slot, what a rising or a falling transition into that bit has still to move. The terms are rewritten exactly as pulse cursors (the mean of the rising and falling responses, one for each bit) and a transition asymmetry (what a transition adds beyond them, one for each slot). This is the double-edge form of a statistical eye. The rewrite matters on the long channel, because the remainders of its steps add up to more than 2 V while the pulse cursors stay near the eye's own size.

The distribution of the sample is built stream by stream on a 0.1 mV grid, with a two-state recursion over the bits of each stream. The lane's own stream goes first with its sent bit held, so each eye is conditional on the bit it decides. A point that falls between two grid voltages is split between them, which keeps the mean exactly. Mass that the remaining streams can no longer bring within 9 noise sigmas of the threshold is set aside as below or above the window, so the eye centre costs little.

## Noise, offset, clock crossing and jitter

Each sample is decided against its lane's sampler offset with 1 mV of Gaussian noise. This gives a noise-only error ratio on a 0.5 ps grid that covers the ±0.6 UI scan plus the widest clock shift and 9 jitter sigmas.

Crosstalk on the clock pair moves every sampler's instant. At tt the clock's neighbour (lane 7, pair 8) moves the crossing by pulse cursors of 11.7, −16.0 and 4.2 ps, so the shift is not independent of lane 7's own eye or of lane 6's crosstalk. Bits of the clock's neighbour that move the crossing by 2 ps or more (at most four) are therefore held pattern by pattern, both in the crossing and in every sample that sees that stream. For each pattern the rest of the crossing's shift is a distribution of its own, taken as independent of the victim. A pattern that contradicts the sent bit is dropped and the others share its chance equally.

The noise-only ratio is averaged over these shifts and then over 2 ps of Gaussian random jitter. The jitter is applied as a convolution in time with the ratio taken as linear between grid points. The bathtub is sampled every 2 ps, and the 1e-12 edges, dual-Dirac split and timing margin follow from it as before.

## Edges beyond the scan

A bathtub side that stays below 1e-12 to the end of the ±0.6 UI scan is flagged as clamped. Such an eye prints no eye_width figure, is left out of the centre skew, and is counted in the new figure eye_edges_beyond_scan. An eye whose nearer edge lies beyond the scan has no distance, and the estimate then stops with an error instead of printing one. No run below had a clamped edge.

## Settings

| Setting | Value |
|---|---|
| Voltage grid of the distributions | 0.1 mV |
| Time grid before jitter | 0.5 ps |
| Bathtub grid | 2 ps |
| Scan | ±0.6 UI |
| Gaussian tails left out | beyond 9 sigma (Q(9) = 1.1e-19) |
| Clock crossing bits taken by pattern | 2 ps or more, at most 4 |
| Noise, random jitter, offset | 1 mV, 2 ps, 20 mV on the worst lane (as before) |

On the tt blocks a 0.02 mV grid gave 0.2694 UI against 0.2692 UI on 0.1 mV, and a 1 ps time grid gave 0.2694 UI against 0.2700 UI on 0.5 ps.

## Unit tests

| Test | Known answer |
|---|---|
| test_model_stateye, distribution | A 6-bit victim pulse and a 4-bit aggressor with unequal rising and falling terms, the sent bit held at four slots in turn. Every grid point equals the enumeration of all 2^10 patterns to 1e-12. |
| test_model_stateye, pulse form | Cursors 8, 5, 134, 18, −3, −2 mV and asymmetries 4, 4, 6, 2, 1 mV, and the same sample as the transition form for all 64 patterns. Reach −160 to 197 mV. |
| test_model_stateye, two held bits | Each pair of held bits equals the enumeration of the 16 patterns that have it. |
| test_model_stateye, error given the bit | Twelve thresholds and slots with 4 mV noise. The error equals enumeration to 1e-9 relative, with and without the decision window. |
| test_model_stateye, sensitivity | A doubled aggressor, one negated victim slot and swapped rising and falling terms each move the error by more than 5 % (by ×164, to 4e-18 of it and by ×9,500). |
| test_model_stateye, off-grid terms | The mean is kept to 1e-12 V and an error near 1e-9 is within 2 % of enumeration on a 0.02 mV grid. It is 19 % high on 0.1 mV, converging as the square of the grid. |
| test_model_stateye, jitter | A linear ratio is unchanged. Steps of 0.5 rising at 20 ps and of 0.3 falling at −30 ps give 0.5 Q((20 ps − x) / 2 ps) and its mirror within 0.2 % from Q(5) to Q(7). |
| test_model_stateye, clock shifts | Shifts of −3 ps (¼) and 1.2 ps (¾) move a ramp by their mean of 0.15 ps. A step at 10 ps gives 0, 1/6 and 0.5 at 5, 8 and 14 ps. |
| test_model_stateye, garbled input | A NaN term or voltage, a zero grid step, a slot or bit out of range, a slot held at both values, a distribution that does not sum to 1, negative noise or jitter, a ratio above 1, unequal lengths, a non-uniform grid, weights not summing to 1 and shifts beyond the curve all fail. |
| test_model_link | The terms of a pattern table give the direct superposition to 1 µV, also after a held segment changes. |
| test_model_tails, edges beyond the scan | A scan cut short on the right, then on the left, flags that side and refuses the distance. A scan short on both sides is refused by the timing margin. A clamped far side keeps the near edge's distance, equal in both mirror orders. |
| test_model_tails, decision error | Without noise a sample exactly on the threshold errs with probability 0.5. |
| test_model_estimate | On a lossless ramp channel the edges sit 2 ps · Q⁻¹(2e-12) = 13.87 ps inside the crossings, within 0.3 ps, because the next bit differs half the time. |

`make unit` passes in the worktree (output in make_unit.txt).

## Check against random bits

The pipeline was checked once on the tt blocks with a temporary hook that is not committed. After the estimate, 200,000 independent random bits were sent on each lane, and the mean noise-only error over the resulting 100,000 periods was compared with the statistical eye at the offsets where it gives 1e-4, 1e-3, 1e-2 and 1e-1. Over the 16 samplers the ratio of the random-bit error to the statistical one was 0.98 to 1.02 at 1e-1, 0.92 to 1.08 at 1e-2, 0.72 to 1.23 at 1e-3 (about 100 errors counted) and 0.40 to 1.67 at 1e-4 (about 10), which is the scatter expected of those counts. With the clock crossing's shift taken as wholly independent of the victim, lane 7's error ratio was about six times low on one side of its eye and far too high on the other, and its 1e-12 margins came out 0.364 and 0.320 UI instead of 0.438 and 0.474 UI (1 ps grid).

## Results

Model bench at each corner, before and after the statistical eye.

| Corner | timing_margin_ui before | after | Worst eye before | after | lanes_trained before | after |
|---|---|---|---|---|---|---|
| tt | 0.3670 | 0.2700 | lane 3 odd | lane 3 even | 8 | 8 |
| ss | 0.3890 | 0.3132 | lane 4 odd | lane 4 odd | 8 | 8 |
| ff | 0.3590 | 0.3007 | lane 1 odd | lane 1 odd | 8 | 8 |

Every figure printed before the estimate (codes, trims, duty, latencies, offsets, training cycles and bits) is identical before and after at all three corners. The timing_margin row (at least 0.3 UI) is now missed at tt by 0.030 UI and met at ss and ff by 0.013 and 0.001 UI.

The byte step's CPU went from 94.0, 82.0 and 86.5 s to 113.5, 110.6 and 110.0 s at tt, ss and ff on the shared machine. The estimate alone took 55.8, 55.0 and 52.2 s against 35.2, 28.7 and 34.7 s before.

The before figures are from runs stateye_before_tt, stateye_before_ss and stateye_before_ff of the committed tree, the after figures from runs stateye_model_tt, stateye_model_ss and stateye_model_ff, and the grid and random-bit checks were run on the tt blocks. The timing_margin row at tt stands in `signoff/pending` until the eye is widened.
