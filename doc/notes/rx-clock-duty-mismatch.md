# Clock receiver duty error under mismatch

## What failed

The first clk_rx had amplifier devices of 3 µm (nfet) and 6 µm (pfet). It met the duty target at every corner, from -0.34 to +0.27 % in the clk_rx bench. Run with 20 mismatch samples at tt, the same bench gave duty errors from -1.4 to +1.9 % with a sigma of 0.98 %, against the ±1 % that the clock path has in the timing budget.

## Cause

An offset at the input moves the rising and falling crossings of the sine in opposite directions. At 0.3 V amplitude each millivolt changes the duty by about 0.1 %. We put 10 mV in series with one gate at a time, at tt and 0.3 V amplitude. The amplifier input devices moved the duty by 0.23 to 0.38 % each, and at these sizes the kit gives them about 8 mV (nfet) and 6 mV (pfet) of Vt sigma. The inverters and coupling pairs after them contributed much less.

## What we tried

- A resistor-loaded differential stage in front of the amplifiers, with large input devices. A regular-Vt pair at 0.86 V input common mode left its tail under 0.1 V at every corner and drew too little current. An lvt pair, with lvt source followers to bring its output down to the amplifiers, had a slope gain of only 2.2 at 1 GHz, and the followers added an offset of their own. The duty sigma stayed at 0.94 %, so this was dropped.
- Amplifiers at L=0.3 with the same W/L. They no longer toggled at 0.3 V amplitude.

## Fix

The amplifiers stay at L=0.15 and are four times wider (12 µm nfet, 24 µm pfet pairs). The conversion inverters went to 3/6 µm and the first two coupling pairs to 1/2 and 1.5/3 µm. The clk_rx_mismatch bench now gives a sigma of 0.38 % at tt over 20 samples, and the corners stay within -0.29 to +0.11 %. The price is 105 fF at each input pin and 0.72 mA at tt.

At 1.2 % the 3-sigma duty error is still above the budget for the smallest amplitude, so this stays open. A trim of the amplifier balance, or a duty-cycle loop that settles within the lane's warm-up, would close it.
