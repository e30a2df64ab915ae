# Drawn cursor_path: LVS

## Wire loads in the schematic

The first LVS run of the drawn cell stopped before matching: "the schematic holds ideal elements, which can't be drawn" for every `Cw_*` capacitor of `cells/cursor_path.sp`. These are the estimated wire loads that the schematic carried until the block was drawn. The extracted netlist now carries the real wiring, so all of them leave the schematic (27 capacitors, `Cw_gate_p` to `Cw_outb`), and `signoff/wphy.toml` must take the block's layout key at the same time, or the benches would simulate a schematic with no wiring at all. Until both are done, `signoff run signoff/wphy_cursor.toml` fails its lvs check.

While the schematic still held them, the drawing was matched against a copy with the `Cw_*` lines taken out (same devices): 102 devices and 12 ports match.

## Bank switches short of their weight

The first match with the duty trim reported the rise-bank switches of bits 2 and 3 at W = 1.4 µm against 2.8 and 5.6 µm (0.7 µm fingers in that version of the trim), and the fall-bank switches likewise. The script built the finger list of a bank switch by cutting a repeated pattern to length, which gave at most two fingers. It now appends one finger at a time, so bits 2 and 3 get their 4 and 8 fingers.

## Gate length of the pmos capacitors

The fall-bank capacitors first matched at L = 0.35 µm against 0.355 µm. Their poly was drawn as half the length either side of the slot centre, and halving 355 nm lost 5 nm. The left edge now goes on the grid and the gate is drawn at its full length from there. The final circuit gives these capacitors L = 0.262 µm, which the kit's 5 nm grid cannot draw. They are drawn at 0.26 µm, which LVS accepts as within 1 %. A length of 0.26 or 0.265 µm in the schematic would remove the difference.

## Planted fault

`tests/faults/fault_layout.patch` leaves out the via between each tie track of I1 and its supply rail. The always-on devices of both pre-drivers then have floating gates, and LVS reports 67 nets in the layout against 63 in the schematic (fault run of the configuration, about 5 s).
