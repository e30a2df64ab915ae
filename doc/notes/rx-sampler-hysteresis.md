# Sampler hysteresis from the SR latch

## What failed

With the set and reset inputs of the SR latch on the upper nfet of each NAND stack, the sampler bench read an offset of 3.4 mV at tt with no mismatch, from a rising ramp alone. A symmetric circuit should read zero.

## Cause

The upper nfet of a stack has its source on the internal stack node. On the NAND whose output is low that node sits at 0 V, and on the other it floats up to about vdd minus a threshold. The input device on the first NAND is then fully inverted and the one on the second barely on, so `outn` and `outp` see different gate loads depending on the held state. The output whose decision would change the state carries the larger load and falls later, so the latch favours its previous decision.

## Fix

The inputs now drive the lower nfet of each stack, whose source is on vss in either state. The same bench then read 0.2 mV at tt. We also tried 2 µm input pfets on the NANDs for a faster `q`, which brought the hysteresis back to 1.2 mV, so they stay at 1 µm.

The sampler bench takes the offset as the mean of a rising and a falling ramp and prints their difference as `hysteresis_mv`. It reads 0.8, 0.4 and 1.2 mV at tt, ss and ff.
