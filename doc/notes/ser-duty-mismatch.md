# Cursor path duty error under mismatch

## What failed

The bench `cursor_path` run with 10 mismatch samples at tt, on its first stand-in load, gave duty errors of the forwarded-clock pattern from -2.1 to +2.4 % on out, with a sigma of 1.32 %, and a sigma of 0.89 % on outb. The timing budget gives the TX half-rate duty error ±1 %.

## Cause

The output edge after the ck1g rise and the one after the fall are made by different devices: ckp and ckn come from separate chains, and each mux half has its own switches. Their threshold mismatch moves one edge against the other. Two runs of 10 samples split the sigma between the parts:

| Change (bench `cursor_path`, tt, 10 samples) | duty_error_pct sigma |
|---|---|
| as drawn | 1.32 % |
| ck1g split three times wider | 1.19 % |
| muxes and first two pre-driver stages three times wider | 0.69 % |

So about 0.7 % comes from the split and 1.1 % from the muxes and pre-driver.

## Status

Open. Widening the devices ten times would bring the sigma near 0.4 %, but the clock load and the power of four cursor paths would pass the 5 mW budget. A trim of the ckp and ckn delays, set once by training, would close it at little cost, and needs a register and a change to the architecture.

On the lane's own segment load (note "Cursor path bench on the lane's segment load") the row reads -4.82 to +3.42 % with a sigma of 1.37 % (schematic, `signoff sim signoff/wphy.toml cursor --corner tt --samples 10`, run cursor_after_mc), and the nominal duty at tt is -0.72 %. It stays open until the duty corrector is in.
