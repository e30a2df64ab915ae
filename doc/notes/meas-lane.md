# Lane measurements

The transistor lane is driven and judged by two programs built from `meas/`. `prbs_pwl` writes the PRBS7 sources for the deck and the record of bits sent, and `lane_measure` reads the deck's waveform at the DRAM end and prints the lane's figures. Both are plain C++17 with no library beyond the standard one.

## Stimulus

The stream is PRBS7 with polynomial x^7 + x^6 + 1, so bit n is bit n-7 xor bit n-6. The seed (1 to 127, decimal or 0x hex) holds the seven bits before bit 0, with the newest in its bit 0. Seed 0x7f therefore starts with `0000001000`. Every edge is linear and centred on its change time, and a source holds breakpoints only where its level changes.

| Mode | Output |
|---|---|
| `words` | `Vd7 d7_src 0 PWL(...)` down to `Vd0`. Word w holds stream bits 8w+i on d<i>, so d0 is sent first. All lines start at 0 and word w is applied at w·period + early for even w and w·period + late for odd w. |
| `serial` | `V<name>p <name>p_src` and `V<name>n <name>n_src`, complementary NRZ at one bit a UI. Bit 0 is held from t = 0 and bit n takes over at delay + n·UI. |
| `bits` | The stream as one line of 0 and 1. |

The level is `{amplitude}` when the amplitude is a parameter name, or the number itself. We check every slot against its neighbours, not only the slots that switch, so an edge that does not fit fails for every seed.

```
prbs_pwl words  --seed S --words W --period 4e-9 --early 0.2e-9 --late 1.6e-9 --edge 50e-12 --prefix d --amplitude vdd
prbs_pwl serial --seed S --bits N --ui 500e-12 --edge 60e-12 --delay T --name agg1 --amplitude vdd
prbs_pwl bits   --seed S --bits N
```

## Waveform

The deck writes its waveform with `wrdata` after `set wr_singlescale` and `set wr_vecnames`. Columns are found by name, without regard to case, and `clk` also matches `v(clk)`, as `i(vdd)` matches `vdd#branch`. A missing file or column, a row with the wrong count of values, a value that is not a finite number, a time that goes backwards or a file with too few rows stops the program with the file and line named.

| Column | Option | Default | Unit |
|---|---|---|---|
| sampler clock at the strongarm clock input | `--clk` | `clk` | V |
| SR latch output of the even sampler | `--q-even` | `q_even` | V |
| SR latch output of the odd sampler | `--q-odd` | `q_odd` | V |
| differential input of the samplers | `--vdiff` | `vdiff` | V |
| supply currents, one option each | `--current` | none, at least one required | A |

## Decisions

A clock edge is counted once `clk` has passed both 40 % and 60 % of vdd, and it is timed where `clk` last crossed vdd/2 by linear interpolation. Ringing or a clock parked near vdd/2 therefore adds no edge. Cycle k runs from rising edge k, counted from the first rising edge in the file, to rising edge k+1. The even sampler fires on the rising edge and `q_even` is read at the falling edge that follows, and the odd sampler fires on that falling edge and `q_odd` is read at the next rising edge. Each output is thus read in the middle of the period that its SR latch holds it. A level above vdd/2 is a 1. The median clock period must lie within 10 % of 2 UI, which catches a wrong column or bit rate.

A cycle is used when its rising edge is at or after `--skip-ns` and both eye windows of the cycle lie inside the file.

## Latency and errors

With latency L, cycle k gives bits 2(k-L) and 2(k-L)+1 of the record. Only whole cycles are tried, so the even sampler is never aligned with odd bits. A cycle is compared when both of its bits fall inside the record.

- Latencies from `--latency-min` to `--latency-max` (default 0 to 62) are tried, and those comparing fewer than `--min-bits` bits (default 254) are dropped.
- The latency with the lowest error ratio wins, and among equal ratios the smallest.
- It must leave fewer than a quarter of its compared bits in error.
- A sampler whose decisions never change while its sent bits do is reported as stuck, because one stuck sampler leaves only about a quarter of the bits in error.

PRBS7 repeats every 127 bits, so a stream slipped by one bit matches again 63 or 64 cycles away. The range may therefore span at most 62 cycles, and the program refuses a wider one.

## Eye

The eye is taken separately on the even windows (around rising edges) and the odd windows (around falling edges). Each compared decision gives a window of `vdiff` from -1 UI to +1 UI about its clock edge, on a 1 ps grid with linear interpolation, labelled with the bit that was sent. At each offset we take the lowest `vdiff` of the windows labelled 1 and the highest of those labelled 0. The eye is open where the lowest one is above 0 V and the highest zero below it, and the opening is their difference.

- The width is the open run that holds the largest opening, with its ends interpolated between grid points, in UI.
- The height is the opening at the centre of that run, and the centre is given from the clock edge.
- A closed eye has width 0 and, as its height, the largest opening. An eye that clears itself but not 0 V is reported with height 0, because the sampler threshold is 0 V.

The main figures take the smaller height and the smaller width of the even and odd eyes. Their centre is that of the narrower eye. An inverted sampler clock still pairs the decisions correctly, and only the eye shows it, with its centre near -0.75 UI.

## Clock time interval error

The time interval error of the sampler clock is taken on the rising edges of `clk` that open the compared cycles, so it covers exactly the bits that were checked. A straight line is fitted by least squares to the edge instants against their cycle numbers, and the residuals give the peak-to-peak and RMS figures. The fit takes out the phase and any constant period offset, so a clock whose period is slightly off 2 UI reads zero. Falling edges are not used, so duty error does not enter. Fewer than three edges, or cycle numbers and instants that do not both increase, stop the program.

## Energy

Energy per bit is vdd (`--vdd`) times the sum of the magnitudes of the mean supply currents, divided by the bit rate (`--bitrate`). The means are trapezoidal integrals over the compared cycles, from the first compared rising edge to the rising edge that closes the last one.

## Figures

`lane_measure` prints its figures as `name = number` only after every step has passed. On any failure it prints no figure, writes the reason to stderr and exits with 1. The first ten bit errors are listed on stderr.

| Figure | Unit |
|---|---|
| `prbs_errors`, `prbs_errors_even`, `prbs_errors_odd` | bits |
| `bits_checked` | bits |
| `latency_cycles` | clock cycles of 2 UI |
| `eye_height_mv`, `eye_height_even_mv`, `eye_height_odd_mv` | mV |
| `eye_width_ui`, `eye_width_even_ui`, `eye_width_odd_ui` | UI |
| `eye_center_ps`, `eye_center_even_ps`, `eye_center_odd_ps` | ps from the clock edge |
| `clock_tie_pp_ps`, `clock_tie_rms_ps` | ps |
| `supply_current_ma` | mA |
| `energy_pj_per_bit` | pJ |

```
lane_measure --wave FILE --bits FILE --current NAME [--current NAME ...] [--clk clk] [--q-even q_even]
             [--q-odd q_odd] [--vdiff vdiff] [--vdd 1.8] [--bitrate 2e9] [--skip-ns 0] [--min-bits 254]
             [--latency-min 0] [--latency-max 62]
```

## Tests

`make unit` runs `build/test/test_meas_bits`, `test_meas_waveform` and `test_meas_lane`. They build signals with known answers (NRZ with linear edges, set jitter and duty error, known latency, single flipped bits, slips, stuck outputs, dead and inverted clocks, clock edges moved by a cosine, a stepped pattern or a constant period offset, constant and rippled currents) and check the figures closely enough to catch a factor of 2, a swapped edge or a swapped sign. Every pick of a worst value is tested with unequal values in both orders. Hand-written good, truncated and garbled inputs are kept in `tests/cases/meas/`.
