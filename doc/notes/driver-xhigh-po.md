# res_xhigh_po in the leg trims

The first leg used res_xhigh_po (2 kohm/sq, w = 0.35 um) for trim branches 0 to 2, to keep them short and their capacitance off the pad.

## What failed

A reduced seg_drv bench with a parked segment at tt started its transient from an operating point with the pad at 18.2 V, one internal branch node at -122 V and 23 mA through the vdd/2 source. Every later pad level in that run was wrong (pull-up on gave 2.54 V at vdd = 1.8 V). The leg alone, with the same gate levels, solved to 0.90 V.

## Cause

The kit's res_xhigh_po body resistance carries a voltage factor 1.1228 - 0.1228 sqrt(1 + (1.304 V Efac)^2), which turns negative once the body voltage passes roughly 40 V for a 2 um body. With that region in the model, the operating-point search of the larger deck settled on a solution inside it. The model is memoryless, so the transient stayed there.

## Fix

Every branch is now res_high_po, which has a plain sheet resistance. Branches 0 to 2 grow to 15, 30 and 63 um (0.35 um wide) and add about 2 fF of poly capacitance at the pad for each pull-up and each pull-down. The same reduced bench then solved to 0.90 V on the parked pad at tt, and the code sweep in the note "Driver leg trim sweep" is from the res_high_po leg.
