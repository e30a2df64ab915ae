# Multi-finger switches at ff

The first leg wrote its wide switches with nf (the base nfet as W = 5.41 um, nf = 2, the base pfet as W = 23.46 um, nf = 6).

## What failed

The reduced seg_drv bench stopped at ff before the transient started. ngspice reported u0 < 0, Pclm < 0 and Drout < 0 at -40 C for the base nfet of the leg and refused the model. A lone nfet of W = 5.41 um and nf = 2 fails the same way at ff, while single fingers of 5.41 um or 2.705 um solve. A scan of single-finger nfet and pfet widths from 0.42 to 7.2 um found no failure at ss or ff.

## Cause

With nf, the size-dependent parameters of this bin come out negative at -40 C. We did not trace it further inside the model. At tt the nf devices solved, but their current differed by 3 to 6 % from m fingers of the same total width.

## Fix

Devices wider than 7 um are written as fingers with m (the leg's base pfet as four fingers of 5.865 um, branch 5 as two of 5.53 um, the widest seg_drv devices as two fingers each). Each finger carries its share of the shared diffusion. The leg was resized after the change, and the seg_drv and leg_sweep benches pass at ff.
