# Drawn cursor_path: DRC

cursor_path is drawn by `layout/cursor_path.py` with klayout.db (`make layout` writes `build/layout/cursor_path.gds` in about 0.5 s). The cell has three tiers, each a pmos row over an nmos row with a routing channel of metal 1 tracks between them:

- the main tier holds the muxes, pre-drivers, input complements and the ck1g split, with the two pre-drivers drawn as mirror images about the split and the second mux a repeat of the first;
- the bank tier, mirrored onto the main tier so that the two share the vdd rail, holds the switches and gate capacitors of the duty trim and the decoder of bit 0;
- the decoder tier shares the bank tier's vss rail and holds the decoders of bits 1 to 3.

Every row has a tap row beside it, so the wells are tied inside the cell. Gate contacts sit in the channel beside the gate, over a strip that sends no local interconnect into the channel at that height. Metal 2 risers join the tiers (gate_p, gate_n, dt4, the decoder outputs of bits 1 to 3 and both supplies). The outputs leave in metal 2 at the cell edges. The failures below were met on the way to zero errors in both decks that `signoff run signoff/wphy_cursor.toml` runs (the kit's KLayout deck and Magic's full rules).

## First drawing of the main tier

| Rule (deck) | Cause | Fix |
|---|---|---|
| difftap.3 (KLayout), diff/tap.3 (Magic) | The widest nmos (I3, 1.725 µm a finger) and the tallest pmos (a3p, 4.16 µm) came 0.25 µm from the tap rows | Rows start 0.30 µm from the tap rows |
| li.5 (both) | The local interconnect over a contact column ended 0.04 µm past the last licon, so two adjacent edges of that licon lacked 0.08 µm | The strip runs 0.08 µm past both ends of its column |
| x.1b off-grid licon, mcon, via (KLayout) | A contact column was centred on its strip, which put its start on an odd nanometre | The start snaps to the 5 nm grid |
| licon.7 (Magic) | The first tap contact sat 0.115 µm from the end of its tap row | Tap contacts start 0.45 µm in |

## Three tiers

| Rule (deck) | Cause | Fix |
|---|---|---|
| licon.2, ct.1_b, ct.2, mcon.2 (both) | The main and bank tiers each drew the shared vdd tap row, with their contacts on different offsets | The main tier draws the shared row over the full width, the bank tier none |
| x.1b off grid on every layer (KLayout) | Each tier was centred by half the width difference, an odd number of nanometres | Tier offsets and riser positions are rounded to 5 nm |
| x.1b off grid on poly (KLayout) | A gate of L = 0.355 µm was drawn as half widths either side of its centre | The left edge is placed on the grid and the gate drawn at its full length from there |
| nwell.1, nwell.2a, hvi.5, diff/tap.10 (Magic), nwell.1 (KLayout) | The shared vdd tap row spans the full width, but each tier's nwell only its own | The owner of the row draws an nwell 0.84 µm tall along it |

With these, both decks report no violation on the final cell (`signoff run signoff/wphy_cursor.toml --only drc`, 13 s).
