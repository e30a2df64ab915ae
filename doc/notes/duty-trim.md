# Duty trim

## Design

The trim sits on the two nodes of the ck1g split that every output edge starts from. One pre-driver pair on ck drives gate_p, which starts all edges that follow a ck1g rise, and gate_n, which starts all edges that follow a ck1g fall. The second stages of both chains are split-gate, so ckp and ckn move together and the even and odd windows of every mux change length alike, for data and for the clock pattern.

Codes 17 to 31 switch 1 to 15 units of capacitance onto gate_p, codes 15 to 0 switch 1 to 16 units onto gate_n. Code 16 loads neither node. A linear trim of ±75 ps per edge would otherwise cost half its span in delay at the centre code, so this arrangement keeps the untrimmed path as fast as before. A unit is a gate capacitor behind a switch, and the decoder is a NAND2 and a NOR2 per bit, each scaled with its weight.

| Figure at code 16 (schematic, `signoff sim signoff/wphy.toml cursor --corner C --samples 0`) | tt | ss | ff |
|---|---|---|---|
| delay_ps, before and after | 482.8, 482.6 | 627.9, 626.4 | 381.3, 380.3 |
| edge_match_ps | 4.49, 3.89 | 5.84, 6.06 | 3.75, 3.29 |
| duty_error_pct of the clock pattern (now duty_untrimmed_pct) | -0.72, -0.20 | -0.73, -0.15 | -0.50, -0.19 |
| duty_error_b_pct | -0.21, -0.19 | -0.70, -0.23 | -0.40, -0.37 |
| ddj_ps | 2.96, 3.50 | 13.5, 10.7 | 0.54, 0.54 |
| ck_cap_ff | 3.45, 7.43 | 3.43, 7.42 | 3.48, 7.48 |

Runs before: duty/c0, duty/base_cur_ss, duty/base_cur_ff. Runs after: duty/cur2_tt, duty/cur2_ss, duty/cur2_ff (all under /work/runs). The serializer bench, on its stand-in loads, gives serial_duty of 0.31, 0.44 and 0.34 % at tt, ss and ff against 0.21, 0.22 and 0.04 % before (runs duty/ser2_* against duty/base_ser_*), and serial_hold_slack 99.8, 130.9 and 76.8 ps against 101.0, 132.3 and 77.5 ps.

The trim itself on the clock pattern with its 16-leg segment load (schematic with its wire loads, runs duty/design/r_k4_tt over all codes, r_k4_ss and r_k4_ff over codes 0, 8, 15, 16, 17, 24 and 31):

| | tt | ss | ff |
|---|---|---|---|
| range above code 16 (code 31) | +8.39 % | +12.89 % | +6.28 % |
| range below code 16 (code 0) | -9.42 % | -11.92 % | -8.22 % |
| step | 0.50 to 0.60 % | 0.86 % above 16, 0.75 % below, on average | 0.42 % above, 0.51 % below, on average |

At tt every step is positive; at ss and ff the codes swept come in order.

## Design failures met

### Bits of 8 units worth 1.4 times their weight

With minimum NAND and NOR gates, the step from code 23 to 24 was 0.97 % and from 7 to 8 0.76 %, against about 0.55 % for the others (schematic, run duty/design/r_e8_tt). The switch of an active unit passes the channel charge of its unit at every edge onto its own gate, and a minimum gate could not hold an 8-unit switch line, so the big units switched harder. Each decoder gate now carries the multiplier of the unit it drives, and the two steps became 0.63 % and 0.53 % (run duty/design/r_e9_tt).

### Rise bank compressing at its top

The last rise steps fell to 0.37 % while the first were 0.56 % (run duty/design/r_g1_tt). gate_p and the active rise units are recharged by the pull-up of the gate_p pre-driver in the ck1g low half, and with 1.8 µm it did not finish at the top codes, so the fall then started lower. With 2.2 µm and 0.55 µm switches the steps run from 0.50 to 0.60 % (run duty/design/r_k4_tt).

### outb duty moving over the corners

The first balanced split gave the clock pattern -0.23, -0.37 and -0.07 % at tt, ss and ff, but its complement +0.14, +0.57 and -0.40 % (runs duty/design/r_h4_*), and serial_duty read 0.94 % at ss (run duty/ser1_ss). In the ckp chain the rise passed an nmos-driven gate_p fall and b2p, the fall a pmos-driven gate_n rise and a slow b2n, and ss slows nmos-driven stages more. A weaker gate_n pull-up (1.9 µm) with a stronger b2n (0.95 µm) and a2n (1.25 µm) gave the figures above.

## Mismatch after correction

Bench `cursor` now takes the duty of the clock-pattern path at code 16 as duty_untrimmed_pct and then, for each sample, tries the code that 0.55 % a code predicts and walks one code at a time until the duty changes sign, at most four runs of 7 ns; duty_error_pct is the duty at the code nearest zero and trim_code that code. With 10 samples at tt the untrimmed duty spreads from -1.45 to +1.00 % (sigma 0.73 %, against 1.37 % with the old split, which had two chains), the codes chosen run from 14 to 19, and the row reads -0.52 to +0.58 % at 3 sigma against ±1 % (schematic, `signoff sim signoff/wphy.toml cursor --corner tt --samples 10`, run duty/mc_tt). A sample costs about 260 CPU seconds against 145 before.

## Open points

- The range above code 16 is 6.28 % at ff, against ±7.5 % in the interface agreement. The rise bank's steps shrink from tt to ff by 0.75, against 0.87 for the fall bank, and a larger rise unit would take the tt steps over 0.6 %. At ff the trim must cover the mismatch spread, which shrinks with the delays, and the -0.26 % at code 16.
- A trim moves one mux window end later, so the hold margin of the cursor mux inputs shrinks on that side. In the serializer bench at tt, cursor_hold_ns reads 108.6 ps at code 16, 65.4 ps at code 24 and 81.1 ps at code 8 (runs duty/ser2_tt, duty/ser24_tt, duty/ser8_tt, the bench's three data paths set to that code). serial_hold_slack asks for 50 ps, which a main code above about 27 would break at tt, while code 0 would keep about 54 ps. The 3σ mismatch of the path now asks for codes 14 to 19 (next section), well inside that.
- The ck1g pin load of a cursor path doubles to 7.4 fF.

## Wider rise bank

The clock path ran out of range above code 16 at ff on the extracted cell (+5.9 % against about +7 % needed, note "Clock path out of trim range at ff"). The rise units are now 0.8 µm caps behind 0.9 µm switches, and the fall switches 0.65 µm, so that the larger drains on gate_p are matched on gate_n. The duty block runs on the extracted cell give (runs me/m9_tt, me/m9_ss, me/m9_ff, main path):

| | tt | ss | ff |
|---|---|---|---|
| range above code 16 (code 31) | +9.94 % | +11.58 % | +7.94 % |
| range below code 16 (code 0) | -12.41 % | -13.63 % | -12.07 % |
| first step above 16 | 0.86 % | 1.51 % | 0.70 % |
| code 16 against ck1g | -0.32 % | +0.03 % | -0.37 % |

The drawn cell grew from 805.95 to 828.19 µm².
