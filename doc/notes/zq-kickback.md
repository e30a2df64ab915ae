# ZQ comparator kickback

The first `zq_cal` took the compared node through two gates (the steering switch and the chop switch) and the reference through one (the chop switch alone). At tt the pull-down search settled on code 11 in both chopped runs, ten codes weak, and the side measured 57.3 Ω. The pad sat 32 mV above the reference at code 16 and was still read as below. All figures are from the schematic, `signoff sim` of the zq bench at tt with that level.

## Cause

When the strobe rises, the StrongARM's drains fall and pull both inputs down through the input pair's gate capacitance. Each input recovers through the gates in front of it. Behind about 9 kΩ the pad side fell to 0.79 V, while the reference side fell to 0.82 V behind about 4.4 kΩ. The pad side was therefore 24 mV below the reference while the comparator decided, where it had been 32 mV above before the strobe. The chop cannot cancel this error, because it comes from the paths in front of the chop switch. It stays with the pad side in both chop states, so both runs moved the same way.

## Fix

The reference now passes a third `chop_switch`, with both inputs tied to ref and its swap on zq_pu_on like the steering switch. Both comparator inputs sit behind two equal gates, so the kickback is common mode. The same bench then found pd 21 and pu 20 at tt, as the leg sweep predicts, with 50.6 Ω and 49.3 Ω at the worse level.

## Measuring the input error

The bench samples the comparator input before each strobe to show that it has settled. Sampled as the strobe passed a tenth of vdd, it read up to 4.1 mV of error at ff, because the strobe's edge already lifts both inputs by 5 to 10 mV through the precharge and input devices before the tail current flows. It is now sampled 50 ps before the tenth-of-vdd crossing, and reads 1.1 to 1.3 mV at the three corners.
