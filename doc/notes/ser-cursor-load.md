# Cursor path bench on the lane's segment load

In the lane every cursor_path output feeds the seg_drv pins of all 16 segments on its side. The clock-pattern path feeds the main pins of the four forwarded-clock segments, 16 legs on select 1. The main cursor feeds the main pins of the data segments, which at the lane's taps (pre 0, post 4) are 12 legs on select 1, where the cursor passes two gates into the data buffer, and 4 legs on select 3, where it stops at main_mux.

## What was wrong

The cursor_path bench loaded each output with 16 inverters and a 40 fF MIM, written before seg_drv existed. The duty row cursor_duty_mismatch reads this bench, so its figure came from a load that the lane never presents. The pin of seg_drv is not a plain gate: part of its charge sits behind pass gates and arrives late, so the edge sees less capacitance than the total.

## Fix

Each output now drives its real next stage, folded as the lane folds it: one seg_drv per select group at that group's legs, each driving its own sst_leg at the tt trim codes into 800/legs Ω at vdd/2. The loads have their own supply, so the power figures stay those of the cursor paths. The capacitance probe drives the same 16-leg load, so load_cap_ff now gives the charge of the real pin group.

The faster edges moved the clock-pattern edges at ff to within 10 ps of the end of the measurement window, so the window now ends 0.32 ns after a ck1g edge, in the widest gap between output edges over all seven corners that were run. The figures are the same with either window.

## Figures before and after

All figures are from the schematic, nominal runs with `signoff sim signoff/wphy.toml cursor --corner C --samples 0` and the mismatch runs with `--corner tt --samples 10`. The runs before the change used the old bench (runs cursor_before_nom, cursor_before_ssff, cursor_before_tt), those after it runs cursor_final_corners and cursor_final_mc.

| Figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| duty_error_pct (clock pattern) | -0.24, -0.72 % | -0.13, -0.73 % | -0.01, -0.50 % |
| duty_error_b_pct (its complement) | +0.23, -0.21 % | -0.11, -0.70 % | +0.07, -0.40 % |
| delay_ps | 499, 483 | 655, 628 | 392, 381 |
| rise_ps, fall_ps (20 to 80 %) | 76/70, 67/63 | 97/93, 86/77 | 63/56, 56/55 |
| ddj_ps (main cursor, data-dependent spread) | 2.4, 3.0 | 6.3, 13.5 | 0.5, 0.5 |
| load_cap_ff (charge of one pin group) | 106, 147 | 112, 155 | 100, 139 |
| clock_power_mw | 1.31, 1.56 | 1.23, 1.41 | 1.39, 1.67 |

| Row (tt, 10 samples) | Before | After |
|---|---|---|
| cursor_duty_mismatch, mean ±3 sigma | -4.14 to +3.79 % (missed) | -4.82 to +3.42 % (missed) |
| duty_error_pct sigma | 1.32 % | 1.37 % |

The real load holds more charge than the stand-in but presents less of it at the edge, so the edges got faster and the delay shorter. The nominal duty of the clock pattern moved by about -0.5 % at every corner, because the ck1g split was trimmed for duty at tt with the stand-in load. The spread under mismatch barely moved, since it comes from the ck1g chains and mux halves. The data-dependent spread of the main cursor doubled at ss. It is still under 3 % of a UI.

A run now costs about 145 CPU seconds instead of 52, so the 10 samples of cursor_duty_mismatch take about 25 CPU minutes instead of 7. Leaving out the sst_leg behind each seg_drv saves no time and changes no duty figure by more than 0.001 % (run cursor_noleg), so the seg_drv instances set the cost.

## Status

cursor_duty_mismatch stays missed and pending until the duty corrector is in. The corrector's range must also cover the nominal error on the real load, -0.50 to -0.73 % at the three corners and up to -1.49 % at the crossed ones (note "Crossed corners"). The serializer bench, which holds serial_duty, still has the old stand-in on its eight outputs.
