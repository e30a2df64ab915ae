# Clock trim passes

## What failed

Logic bench case clock_skew (Verilator run of `wphy_byte` on the bench's synthetic tables, clkb two phase codes late) failed after the duty and ZQ searches took one cycle more a comparison (run logic_r1): CLOCK_SKEW read -1 half code after the clock step, with the trim at 16 from 26. The run before that change (logic5) ended at 14 with a skew of 0.

## Cause

The reset gain of 4 trim steps a phase code sits between the long channel's 3.5 and the bench channel's 5.6, so on the bench each move falls short by about a third. With three passes the trim moves only twice (the last pass measures and stops), so the second move has to finish the job from a residual that the scan resolves only to half a code. Which side of that half code the residual falls on depends on the link's state at the scan's points, and the extra cycle a comparison moved every later point.

## Fix

DUTY[13:12] now holds the passes less one, so the reset value 3 gives four passes and the trim moves up to three times. TIMEOUT_CLOCK's reset went from 128 to 192 units to cover four passes 1.6 times. In run logic_r2 clock_skew ends at 14 with a skew of 0 and every case passes; a long-mode training takes 552,403 cycles, of which the clock step is 29,840 (was 22,380).
