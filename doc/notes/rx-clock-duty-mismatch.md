# Clock receiver duty error under mismatch

clk_rx sits at the DRAM end and has no trim, and the TX duty detector cannot see it, so its duty error under mismatch is closed by sizing alone. The row clock_duty_mismatch holds the mean ±3 sigma of 20 samples of the clk_rx_mismatch bench (tt, 0.3 V amplitude) to ±1 %.

## What failed

The first clk_rx had amplifier devices of 3 µm (nfet) and 6 µm (pfet). It met the duty target at every corner, from -0.34 to +0.27 % in the clk_rx bench. Run with 20 mismatch samples at tt, the same bench gave duty errors from -1.4 to +1.9 % with a sigma of 0.98 %, against the ±1 % that the clock path has in the timing budget.

## Cause

An offset at the input moves the rising and falling crossings of the sine in opposite directions. At 0.3 V amplitude each millivolt changes the duty by about 0.1 %. We put 10 mV in series with one gate at a time, at tt and 0.3 V amplitude. The amplifier input devices moved the duty by 0.23 to 0.38 % each, and at these sizes the kit gives them about 8 mV (nfet) and 6 mV (pfet) of Vt sigma. The inverters and coupling pairs after them contributed much less.

The kit draws each device's threshold mismatch with a sigma in proportion to 1/sqrt(W L), where W is the total width over all fingers. An instance multiplier (m) repeats one draw, so matching is bought with W and nf, never with m.

## What we tried first

- A resistor-loaded differential stage in front of the amplifiers, with large input devices. A regular-Vt pair at 0.86 V input common mode left its tail under 0.1 V at every corner and drew too little current. An lvt pair, with lvt source followers to bring its output down to the amplifiers, had a slope gain of only 2.2 at 1 GHz, and the followers added an offset of their own. The duty sigma stayed at 0.94 %, so this was dropped.
- Amplifiers at L=0.3 with the same W/L. They no longer toggled at 0.3 V amplitude.
- Amplifiers at L=0.15 and four times wider (12 µm nfet, 24 µm pfet pairs), with the conversion inverters at 3/6 µm and the first two coupling pairs at 1/2 and 1.5/3 µm. The sigma fell to 0.38 % and the corners stayed within -0.29 to +0.11 %, but the row still missed (below).

## Sizing for the row

Each attempt scales the input pairs and their self-biased tails together by fingers of 3 µm, so the current density and the bias point stay put while the area grows. The fixed seeds draw the same numbers for the same devices, so the attempts compare like with like. All figures are from the schematic.

| Attempt | Pairs (nfet, pfet) and tails (nfet, pfet) | clock_duty_mismatch, mean ±3 sigma | Sigma | Run |
|---|---|---|---|---|
| 0, as found | 12, 24 µm and 24, 48 µm | -1.11 to +1.18 % (missed) | 0.381 % | `signoff sim signoff/wphy.toml clk_rx_mismatch --corner tt --out /work/runs/repairs/clkrx_base_mc` |
| 1 | 18, 36 µm and 36, 72 µm (1.5 times the area) | -0.94 to +0.96 % (met) | 0.316 % | `signoff sim signoff/wphy.toml clk_rx_mismatch --corner tt --out /work/runs/repairs/clkrx_final_mc` |

The sigma fell to 0.83 of its value, close to the 1/sqrt(1.5) of the pairs alone, which confirms that the pairs set the spread. A second draw of the same circuit (`--seed 2`, run clkrx_a1_mc_seed2) gave -0.77 to +0.71 % with a sigma of 0.25 %, so the fixed-seed figure is not a lucky draw. The margin at the fixed seeds is 4 % of the limit, and a later change to the amplifiers must rerun this row.

The clk_rx bench stays within the clock_duty row at every corner (`signoff sim signoff/wphy.toml clk_rx --corner tt,ss,ff`, runs clkrx_base_corners and clkrx_final_corners):

| Corner | Duty error before, after | Delay before (min to max) | Delay after (min to max) | Supply current before, after | Input capacitance before, after |
|---|---|---|---|---|---|
| tt | -0.14, -0.15 % | 247 to 269 ps | 241 to 257 ps | 716, 857 µA | 105, 160 fF |
| ss | +0.11, +0.10 % | 295 to 333 ps | 288 to 320 ps | 696, 837 µA | 101, 155 fF |
| ff | -0.29, -0.30 % | 199 to 205 ps | 192 to 196 ps | 802, 977 µA | 107, 162 fF |

The delay runs from the input zero crossing to the clk crossing, over both common modes and amplitudes. It fell by 6 to 13 ps, under half of a 31.25 ps phase step, because the wider amplifiers drive their own converters harder. The output stage is unchanged, so the edges into the two samplers stay at 38 ps (tt) and 45 ps (ss), 20 to 80 %. The receiver now takes about 0.26 mW more at tt, 0.13 pJ/bit.

## Status

Met at the fixed seeds. The lane's phase codes were chosen with the old receiver and should be checked at the next lane run, although the delay moved by less than half a code. At the crossed corner ss_cold the receiver stops toggling at 0.9 V common mode and above, with the old sizes as with the new (note "Crossed corners").
