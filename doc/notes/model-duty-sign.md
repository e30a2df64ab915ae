# Duty shifts of the data lanes taken the wrong way in the model

## What failed

On the extracted cursor_path the model's byte trained at tt with a timing margin of 0.265 UI against 0.3 (model, run me/m3_tt). Every odd eye was the worse of its lane's pair: the dual-Dirac DJ of the odd samplers was 226 to 274 ps against 142 to 205 ps for the even ones, with the lanes' main trims at 19 to 21 and the detector satisfied.

## Cause

The duty table gives each code's duty as the delay of out's edge after a ck1g rise less that after a ck1g fall. Codes above 16 load gate_p and delay the launches from rising ck1g edges, codes below load gate_n and delay those from falling edges. The model set the lane's shift on the launches from falling edges, with the table's sign, so a code that lengthens the odd UI on transistors shortened it in the model. The detector loop itself was right, since it reads the table's duty, so the trims the logic found were those the transistors would take, but the model then added their shift to the 13.8 ps by which the edges run already launches odd bits late (buffer and path at code 16, run me/m3_tt) instead of taking it away. At trims near 20 the odd UI came out about 35 ps short.

The clock path is not affected. Its far end falls after a rising ck1g edge, where the model's clock stream rises, so the stream's launches from falling edges are the ones that make clkb, and the same sign gives the transistors' move (unit test "samplers and launches follow the duty shifts").

## Fix

A lane at shift s now has its bits from rising edges launched max(s, 0) later and those from falling edges max(-s, 0) later, as the two banks do (`ByteLink::set_tx_duty`, unit tests "samplers and launches follow the duty shifts" and "launches from each ck1g edge take their own shift"). With nothing else changed the byte at tt trained with a timing margin of 0.3995 UI, all eight lanes, clock trim 28 (model, run me/m4_tt), and the odd eyes' margins came within a few hundredths of the even ones'.

The duty block run now also puts a detector on the clock-pattern path and writes its offset as `det_offset_clock_v`, which the model uses for the clock path. It reads -65.3 mV at tt against -67.0 for the main path (run me/m4_tt), so the clock path's detector sees the same clock-source duty error as the main one.
