# Drawn cursor_path: extracted wiring

The drawn cell is extracted with capacitance only (`parasitics = "c"`). Magic finds 189.4 fF of wiring in all (`cursor_path.wiring_fF`), of which 34.6 fF lie between the supplies and 75 fF on the static decoder nets. The analog configuration's bench `cursor_layout` runs one cursor_path on the clock pattern at trim code 16, loaded by the 16-leg clock segment group of the lane, with three more cursor paths on its ck1g pin, and prints the duty of both outputs. The development runs named here are not kept in the project.

## Wire loads against the schematic's estimates

Each figure is the net's total extracted capacitance to every other net (supply to supply left out), from the final drawing.

| Net | Schematic Cw (fF) | Extracted (fF) |
|---|---|---|
| gate_p, gate_n | 2.0, 2.0 | 10.87, 10.34 |
| ckp, ckn | 3.0, 3.0 | 7.21, 7.11 |
| ckr | 0.5 | 2.43 |
| eb, ob | 1.0, 1.0 | 2.47, 2.36 |
| xa, xb | 1.0, 1.0 | 2.79, 2.57 |
| ya, yb | 1.0, 1.0 | 1.76, 1.70 |
| za, zb | 2.0, 2.0 | 4.33, 4.28 |
| out, outb | 3.0, 3.0 | 4.41, 4.36 |
| stack nodes of the muxes and I1 (12) | 0.1 each | 0.02 to 0.05 |
| all 27 | 27.7 | 69.4 |

The main tier's channel holds eight tracks, so every output that joins a pmos and an nmos drain crosses about 4 µm of it in local interconnect. gate_p and gate_n run over the split, up a riser and along the bank's switches, about 35 µm each against the 15 µm the schematic assumed.

## Figures at trim code 16

| Corner | duty_error_pct (out), schematic / extracted | duty_error_b_pct (outb), schematic / extracted | delay_ps, schematic / extracted |
|---|---|---|---|
| tt | -0.20 / -0.07 | -0.19 / +0.26 | 484 / 556 |
| ss | -0.15 / +0.56 | -0.23 / +0.23 | 628 / 716 |
| ff | -0.19 / -0.32 | -0.37 / +0.17 | 381 / 440 |

Schematic figures are from runs sim_Ds_tt, sim_Ds_ss and sim_Ds_ff (the schematic with its `Cw_*` estimates), extracted ones from the final sign-off run of `signoff/wphy_cursor.toml`. The row holds out to ±1 %, and outb is printed beside it.

On the serializer bench with the extracted cursor_path (a scratch copy of `signoff/wphy.toml` with the layout key, runs wphy_serD_tt and wphy_serD_ss), serial_duty reads 0.66 % at tt and 1.14 % at ss, against 0.31 and 0.44 % on the schematic. At ss the worst output is the forwarded-clock pattern itself, whose duty the drawn wiring moves by +0.7 % on both benches. The row's limit is 1 %.

## Balancing the split

The first extraction with the trim read -0.69 % at tt on out (run simf). To find the cause, each net's extracted capacitance was put back into the schematic as a capacitor to vss, one group at a time (runs sim_gf_*). All nets lumped gave -0.87 % at tt. With gate_p and gate_n back at their 2 fF estimates it was +0.13 %, and no other group moved it by more than 0.2 %. gate_p moves the duty of out by +0.35 % a femtofarad and gate_n by -0.39 %, and gate_n carried 9.8 fF against 7.9 fF on gate_p. Its track ran beside ckp, which switches against it, and its riser into the bank was 3.5 µm longer, because the bank's gate_n track lies on the far side of that tier's channel. The two gate nets move out and outb in opposite directions, since out rises after the ck1g fall and outb after the rise.

These changes followed, each checked on the extracted cell:

- gate_n and gate_p lie on adjacent tracks between the static data tracks e and o, and the gate_p riser runs on past its vias to the length of the gate_n riser;
- the mux of the second half is repeated rather than mirrored, so ckp and ckn each reach one outer and one inner clock column and carry the same track length;
- gate_p's track in the bank runs over the whole tier as a balancing load;
- a vss track lies between ckp and ckn, which switch against each other.

With the sizes of the circuit's final revision, the last two steps set the worst output. Without the balancing load the duty of outb reads +0.73 % at tt and +1.01 % at ss (runs sim_D0_*), with it +0.26 and +0.23 %. Without the shield out reads +0.71 % at ss (run sim_Dns_ss), with it +0.56 %, at 5 ps more delay.

What remains is common to both outputs and comes from the clock nets' own wiring. On the first revision of the circuit, putting ckp, ckn or ckr alone back to its estimate moved outb at ss by -0.27, -0.27 and -0.33 % (runs sim_gdC_*). The split and the muxes are trimmed for duty with the schematic's estimates, so they need trimming again on the extracted netlist before serial_duty holds at ss on the drawn cell.

## Delay

The path is 59 to 88 ps slower than the schematic. Lumping groups back to their estimates on the first drawing with the trim gave the shares at tt: gate_p and gate_n 24 ps, xa, xb, ya and yb 26 ps, ckr and ck 10 ps, ckp and ckn 8 ps, za, zb, out and outb 8 ps (runs sim_gf_*).

## Trim step

Eight units on either bank against code 16, at tt (runs sim_codeD24_sch, sim_codeD24_ext, sim_codeD8_sch, sim_codeD8_ext):

| Code | Schematic duty (%) | Extracted duty (%) | Step a unit, schematic / extracted |
|---|---|---|---|
| 24 (8 rise units) | +4.46 | +4.74 | +0.58 / +0.60 % |
| 8 (8 fall units) | -4.90 | -6.31 | -0.59 / -0.78 % |

The switched node of every fall unit carries 1.0 to 1.5 fF of wiring (fall_cap3 7.7 fF for 8 units, fall_capu 1.0 fF for one), mostly to vss and to the rise bank's node beside it. A fall unit is therefore worth about a third more on the drawn cell, past the 0.6 % step of the interface, while a rise unit moved by 3 %. Taken as linear, the range at tt is about -12.5 to +9 %.
