# MIM mismatch on extracted blocks

## Seen

The netlists that `signoff extract` writes for the drawn core and the drawn injector list every cap_cmim with its w and l alone. The mm_ok=1 of the schematic instances is gone, so a mismatch sample of any bench that simulates the extracted core (signoff/crail.toml since the core was drawn) draws no MIM mismatch. The run folders of `signoff sim signoff/crail.toml testmode --corner tt` show it in cells.spice (for example `X2 xbank_x2 OUT cap_cmim l=10u w=10u`).

## Cause

The kit draws the MIM mismatch only where the instance sets mm_ok=1, and the extraction takes device sizes from the layout, which knows nothing of that parameter.

## Consequence

No mismatch row of the channel rests on MIM matching. The test ratios are compared with the resistor method, which reads the same capacitors, so a unit's error cancels in the comparison. The gain rows and the sequencer's ratios against the unit counts run at the corners without samples. The mismatch rows (test ratio, clamp, buffer margin, linearity) therefore see the MOS mismatch that decides them. A MIM mismatch run of the bank stays possible on the schematic (`signoff sim signoff/crail.toml testmode --schematic --samples 10`).
