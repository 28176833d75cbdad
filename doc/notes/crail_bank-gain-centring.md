# Centring the gain of the feedback bank

## Seen

With 10 x 10 um cap_cmim units the extracted core gave C0 to C3 of 308.3, 616.6, 1238.2 and 2461.2 fF at tt, 2.8 % above 0.3, 0.6, 1.2 and 2.4 pF (`signoff sim signoff/core.toml core --corner tt` on the drawing of commit 24d9f46). The core bench read a gain error of 2.69 %, and the channel's gain_typ row read 2.57 % against its 3 % limit in the clean-clone run of commit 10dd6c8.

## Cause

The plate area is exact, with 100 um² at 1.5 fF/um² giving 150 fF a unit. The excess comes from the model's perimeter term and from the wiring. The table splits C1 using the cap_cmim model in capacitors_mod.lib and the coupling capacitances of the extracted netlist.

| part of C1 at tt | 10 um units | 9.88 um units |
|---|---|---|
| plate area | 600.0 fF | 585.7 fF |
| perimeter term of the model (40 aF/um of edge) | 6.4 fF | 6.3 fF |
| extracted wiring from X1 to OUT | 6.3 fF | 4.8 fF |
| extracted wiring from X1 to X0, X2 and X3 | 3.3 fF | 2.7 fF |
| IN to OUT and the switches, by difference | 0.6 fF | 0.6 fF |
| C1 | 616.6 fF | 600.1 fF |

The other X buses count because an unselected plate floats and follows OUT through its own units. Most of the wiring from X1 to OUT is inside the kit's cmim cell. At 10 um the cell fits eight rows of Vmim cuts, and its TopMetal1 then reaches 0.04 um past the MIM, so that the whole edge of the top plate's metal lies over the Metal5 bottom plate. The straps add little: with the TopMetal1 straps drawn 1 um wide instead of 2 um, `signoff extract signoff/core.toml crail_core` gave 6.2 fF from X1 to OUT instead of 6.3 fF.

## Fix

The unit side is 9.88 um, set by UNIT in layout/crail_core.py and on every unit in cells/crail_bank.spice, since LVS compares the MIM sizes. At this side the cell fits seven rows of cuts and its TopMetal1 ends 0.53 um inside the MIM, which also takes 1.5 fF of wiring off C1. A side of 9.86 um gave a C1 of 597.7 fF in the same way.

Each strap reaches 0.5 um into the cell's TopMetal1, and the Metal5 joins across the gaps start 0.5 um past each bottom plate, as before. The pitch, the channels and tracks, the unit plan, the dummies and the routing east of the array are unchanged, so the block's outline and ports stay where they were.

## Results

Extracted core before and after. The 10 um figures are from `signoff sim signoff/core.toml core --corner CORNER` on the drawing of commit 24d9f46, and the 9.88 um figures from `signoff run signoff/core.toml -j 2` on this drawing, which ended SIGNOFF PASS with the bank_unit_on_c2_plate fault caught by LVS.

| corner | unit | C0 | C1 | C2 | C3 | core gain error |
|---|---|---|---|---|---|---|
| tt | 10 um | 308.3 fF | 616.6 fF | 1238.2 fF | 2461.2 fF | 2.69 % |
| tt | 9.88 um | 300.2 fF | 600.1 fF | 1205.1 fF | 2396.2 fF | 0.005 % |
| ss_cold | 10 um | 338.2 fF | 676.5 fF | 1357.9 fF | 2700.6 fF | 11.30 % |
| ss_cold | 9.88 um | 329.4 fF | 658.5 fF | 1321.9 fF | 2629.9 fF | 8.88 % |
| ff_hot | 10 um | 278.4 fF | 556.8 fF | 1118.6 fF | 2221.9 fF | 7.77 % |
| ff_hot | 9.88 um | 271.0 fF | 541.7 fF | 1088.3 fF | 2162.7 fF | 10.77 % |

The ratios to C1 stay at 0.500, 2.008 and 3.993. The MIM corners (wcs at ss_cold, bcs at ff_hot) now move the gain by about the same amount either way, and the worst corner of the core row falls from 11.30 % to 10.77 %.

On the whole channel, `signoff sim signoff/crail.toml channel --corner tt` gives a gain error of 0.12 %, against 2.57 % before. With tests/faults/bank_c1_three_units.patch applied, the same run gives 33.3 %.
