# Errors after training

## What failed

After a good long-mode training of eight lanes around a behavioural link (Verilator run of `wphy_byte`, RTL simulation), ERRORS_n read 64 to 136 and LATENCY_n showed values unrelated to the lanes' delays, although every lane had trained to its best taps and the byte's phase sat in the middle of every lane's range.

## Cause

The registers hold the last point, and the last point of the phase scan is code 31, outside every lane's eye in that case. A caller reading ERRORS_n after training would have seen a failing link.

## Fix

Training now ends with one more point at the trained taps and phase, under the phase time-out, before it loads the codes. In the same run every lane then reads 0 errors and LATENCY_n gives k = 12 + n for line delays of 40 + 2n bits, which is D = 16 + 2k.
