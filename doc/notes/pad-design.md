# Pads and passives

Four leaves sit around the channel and the ZQ loop: `io_pad`, `rx_term`, `vref_div` and `chop_switch`. The first three hold only the kit's diodes, poly resistors and MIM capacitors, and the last is a set of transmission gates. Every figure below is from the schematic with its wire loads, printed by the bench named beside it.

## io_pad

The pad carries one ESD diode to each rail and a MIM capacitor that stands for the pad metal. The same cell is used at both ends of the data pair and of the clock pair.

| Device | Model | Size | Reason |
|---|---|---|---|
| Xdn | sky130_fd_pr__diode_pw2nd_05v5_esd (pad to vss) | area 64 um2, perimeter 166.4 um | four stripes of 20 x 0.8 um |
| Xdp | sky130_fd_pr__diode_pd2nw_05v5_esd (vdd to pad) | area 64 um2, perimeter 166.4 um | same stripes |
| Xcpad | sky130_fd_pr__cap_mim_m3_1 | 6.4 x 6.4 um | pad plate, sized last |
| Cw_pad | wire load | 3 fF | 25 um of met3 strap |

We sized the diodes by perimeter. At about 10 mA per um of junction edge, 166 um carries 1.66 A, above the 1.33 A peak of a 2 kV HBM discharge, and the same diodes serve as the local CDM path. The kit's diode models hold no snapback and only an estimated breakdown, so this sizing is a rule of thumb and not a simulated result.

We use the `_esd` variants of the two junction diodes. They call the plain diode with its area scaled by 1.54 and put a fixed 1.11 Ω in series, in place of the plain model's internal series resistance, which does not converge (see the failures below).

The kit has no device for a pad plate. We stand it in by a MIM because a MIM is linear, follows the cap corner and can be sized to the femtofarad, while the vpp capacitors come in fixed layouts only. The MIM was sized so that the lowest corner stays just above 200 fF, because every femtofarad over that costs eye.

| Figure (bench `pad`) | tt | ss | ff |
|---|---|---|---|
| cap_ff, pad at vdd/2, fF | 255.4 | 294.0 | 216.6 |
| cap_quarter_ff, pad at vdd/4, fF | 264.2 | 305.4 | 223.1 |
| cap_three_quarter_ff, pad at 3vdd/4, fF | 254.0 | 292.2 | 215.8 |
| cap_tran_ff, charge on a 100 mV step at vdd/2, fF | 255.4 | 294.0 | 216.7 |

The bench takes the capacitance from the imaginary part of the AC admittance at 1 GHz, with the pad held at its bias through 1 MΩ. The transient charge agrees with it to 0.02 fF. The two diodes move in opposite directions with the pad voltage, so over vdd/4 to 3vdd/4 the load changes by about 4 %. The locked row `pad_capacitance` (at least 200 fF) is met at ff with 16.6 fF to spare.

## rx_term

Each half is four res_high_po units of 5.73 x 2.245 um in parallel. A unit is 200 Ω, of which 59 Ω is its head, so the heads make 29 % of the termination. We chose res_high_po over res_generic_po because its model carries the head, the mismatch and the capacitance to the substrate. The generic_po model is a bare sheet resistance with no head or parasitic, and its mismatch coefficient is about six times larger.

The centre tap goes to vss through a 6 x 6 array of 30 x 30 um MIM units. The tap carries no DC, so the DC common mode is held by the transmitter's own 25 Ω. The array sets the corner at which its reactance equals the 25 Ω of the two halves in parallel. Above that corner the tap looks resistive. We placed it under 143 MHz at every corner, the frequency whose half period is the longest PRBS7 run (7 UI at 2 Gb/s). At 1 GHz the tap's reactance is 2.4 Ω at tt.

| Figure (bench `rx_term`) | tt | ss | ff |
|---|---|---|---|
| term_ohm_p, Ω | 49.98 | 58.48 | 42.15 |
| term_ohm_n, Ω | 49.98 | 58.48 | 42.15 |
| term_zdiff_ohm, at 1 GHz, Ω | 99.96 | 116.96 | 84.31 |
| term_par_cap_ff, resistor parasitic, differential, fF | 2.63 | 3.13 | 2.12 |
| term_zcm_ohm, at 1 GHz, Ω | 25.10 | 29.32 | 21.25 |
| term_cap_pf, centre tap, pF | 65.5 | 73.5 | 57.9 |
| term_cm_corner_mhz | 97.3 | 74.1 | 130.5 |

The termination is untrimmed and follows the kit's poly corner, +17 % at ss and -16 % at ff. The resistor's own capacitance is a few femtofarads against the pad's 217 to 294 fF, so its corner is far above the band. In 20 mismatch samples at tt (bench `rx_term` under a samples row) each half has a sigma of about 0.25 Ω, and the P to N difference reads 2.8 % at 3 sigma.

## vref_div

Each half is four res_high_po units of 5.73 x 130.9 um in series (7.5 kΩ a unit, 30 kΩ a half, 3000 um2 of body a half). Two 31 x 31 um MIM capacitors, one to each rail, decouple `ref`. Splitting them keeps `ref` at vdd/2 above the 2.7 MHz corner of the 15 kΩ source, as the divider does below it. In layout the units of the two halves should be interleaved, since the kit's mismatch model covers random mismatch only and gradients must cancel by placement.

| Figure (bench `passives`, runs final_tt, final_ss, final_ff of that note) | tt | ss | ff |
|---|---|---|---|
| chop_ron_ohm, worst of four paths at vdd/2 | 1444 | 2699 | 783 |
| chop_settle_ns, both outputs within 1 mV | 0.46 | 0.79 | 0.28 |
| chop_ron_cold_ohm, the same at -40 °C | 1462 | 4375 | 783 |
| chop_settle_cold_ns, the same at -40 °C | 0.49 | 1.44 | 0.28 |
| chop_ref_kick_mv, peak disturbance of ref | 0.68 | 0.59 | 0.80 |
| chop_cin_ff, input with the 40 fF load | 59.4 | 60.0 | 58.8 |
| chop_route_errors, outputs more than 1 mV from their sources | 0 | 0 | 0 |

`swap` is static within a ZQ search, so charge is injected only at the swap edge. The kick on `ref` is under a tenth of the 9 mV that one 2 % step moves the ZQ pad (vdd/4 x 2 %).

## Failures met

- **Plain diode models do not converge.** The first `io_pad` used sky130_fd_pr__diode_pw2nd_05v5 and diode_pd2nw_05v5. Bench `pad` at tt stopped in the operating point with "singular matrix: check node pad", and gmin and source stepping both failed. A DC sweep of the pd2nw diode alone read exactly 0 A across most of the range and then steps of 2^-14 A, which is round-off on a very large conductance. The hvt and lvt variants read the same zero current. Passing `rs_int=0` cured it, so the internal series resistance is the cause. The fix is the kit's `_esd` variants, which pass `rs_int=0` and add their own 1.11 Ω.
- **Pad under 200 fF at ff.** With the MIM at 5.3 x 5.3 um, bench `pad` read 193.5 fF at ff against 229.0 at tt. The ff corner takes the low cap, a 16 % lower n+ junction capacitance and -40 °C together. The MIM went to 6.4 x 6.4 um, which gives 216.6 fF at ff.
- **Divider ratio over 0.2 % at 3 sigma.** The first `vref_div` used units of 2.85 x 64.5 um (750 um2 a half). Bench `passives` with 20 mismatch samples at tt read 0.243 % at 3 sigma about the mean, with a sigma of 0.074 %. The units went to 5.73 x 130.9 um (3000 um2 a half) at the same 30 kΩ, which gives 0.115 %.
