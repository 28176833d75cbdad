# Buffer layout rule failures

## Seen

The first DRC run on the buffer (`signoff run signoff/buffer.toml --only drc`) failed on three rules, and the first LVS match (`signoff extract signoff/buffer.toml crail_buffer`) left both Miller capacitors' top plates on nets of their own.

| rule | cause | fix |
|---|---|---|
| off-grid Metal1 to Metal3, GatPoly, Cont and vias | XMPO's 85/9 um fingers put its gate bus and pin vias off the 5 nm grid | the gate bus starts at the finger top rounded up to the grid, and pin heights are rounded |
| NW.e1 | the row wells enclosed the ntap1 rows by 0.6 um, under the 0.62 um needed inside thick oxide | the wells enclose the taps by 0.8 um, and the spaces between wells on different nets grew to keep 5.6 um |
| M1.d | the drain pin of the 0.3 um devices XMPB1 and XMPB4 had under 0.09 um² of Metal1 | pin pads on Metal1 are 0.32 um wide |
| LVS, cap_cmim top plate | the TopMetal1 strap stopped 30 nm short of the PCell's own top plate, which starts 0.53 um inside the MIM | the strap runs 1.5 um into the capacitor |

All four were fixed in layout/crail_buffer.py, and the next DRC run and match were clean.
