# Bank wiring for low loads on OUT and IN

## Seen

The first drawing of the core put 1136 fF on OUT and 30 fF on IN with no range selected, and 125 to 268 fF from each X bus to VSS (`signoff sim signoff/core.toml core --corner tt` at commit 2db72b6, the first drawing of the bank with the OTA's standby devices). The CTIA loop crossed at 5.7 MHz on 0.3 pF and 14 MHz on 2.4 pF at tt (crail_core-out-loading.md).

## Cause

Almost all of it was VSS metal beside the plates and buses. Every X bus ran between VSS shield tracks 0.3 um away and under a VSS Metal4 sheet, and a VSS mesh on TopMetal1 and Metal5 ran between the top plates. The Metal4 joins of the bottom plates lay under VSS Metal5, and the 30 dummies had both plates on OUT. An unselected capacitor floats in series with its X bus, so the X bus's capacitance to VSS appears at OUT almost in full.

## Fix

The bank is drawn with no VSS metal over or under OUT and with spacing in place of shields.

- Every dummy has both plates on VSS. The ring dummies are joined on Metal5 across the gaps and by a Metal5 strip down each end column, and the two inner dummies reach the west column on Metal1.
- The bottom plates of a row are joined on Metal5 across the gaps, and the rows by Metal5 strips in gaps 2 and 6. OUT leaves the ring through gap 5 of the south row, where the ring is left open.
- Rows 0, 1 and 3 strap down and rows 2, 4 and 5 up, so the straps are point-symmetric about the array centre. The C0 and C1 units of the two middle rows strap the other way, into channels 2 and 4, which hold no other bus. Their two halves are joined by a Metal2 riser through gap 3 (C1) and gap 4 (C0).
- C2 and C3 share channels 1, 3 and 5 at 2.4 to 3.2 um from each other. They reach their range switches west of the array and their plate-reset switches east of it, as before.
- The C0 range and plate-reset switches sit north of the array on the C0 riser, with OUT brought up through gap 3. The C1 plate-reset switch sits west, under its riser. Both buses therefore stay inside the array's width.

The unit plan, the ring of dummies and the interleave of C2 and C3 are unchanged.

## Results

Extracted core at tt with no range selected (`signoff run signoff/core.toml` at commit a1ae000). The capacitances are read from ac runs of the core bench, with IN, INM and OUT held apart.

| figure | first drawing | this drawing | bound or schematic |
|---|---|---|---|
| OUT | 1136 fF | 238.8 fF | 300 fF |
| IN | 30.1 fF | 28.7 fF | 60 fF |
| X0 to VSS | 124.8 fF | 12.2 fF | 15 fF |
| X1 to VSS | 132.1 fF | 23.0 fF | 30 fF |
| X2 to VSS | 242.8 fF | 43.0 fF | 60 fF |
| X3 to VSS | 267.8 fF | 57.2 fF | 120 fF |
| C0 | 307.4 fF | 308.3 fF | 303.3 fF |
| C1 | 612.8 fF | 616.6 fF | 606.5 fF |
| C2 | 1223.8 fF | 1238.2 fF | 1212.9 fF |
| C3 | 2445.2 fF | 2461.2 fF | 2425.7 fF |

The loads move by under 2 % at ss_cold and ff_hot in the same run. The X buses now couple to their neighbours with no shield between them: C2 and C3 gain 12 fF from each other, and C1 gains about 1 fF from each of C0, C2 and C3. The channel's gain_typ figure rises from 1.97 % to 2.57 % at tt (`signoff sim signoff/crail.toml channel --corner tt` at commit a1ae000), inside its 3 % limit.

CTIA loop crossings from `signoff sim signoff/crail.toml stability --corner CORNER --samples 0`, at commit db474f9 for tt and ff_hot and a1ae000 for ss_cold, which draw the same core:

| corner | 0.3 pF | 2.4 pF | phase margin, worst |
|---|---|---|---|
| tt | 14.30 MHz | 24.31 MHz | 71.4 degrees |
| ss_cold | 16.49 MHz | 27.32 MHz | 71.7 degrees |
| ff_hot | 11.44 MHz | 19.77 MHz | 68.9 degrees |

The 15 MHz target on 0.3 pF is still missed at tt and ff_hot, and the 20 MHz target on 2.4 pF at ff_hot. Most of the load left on OUT comes with the array: about 80 fF from the 48 bottom plates and their joins to the substrate, 130 fF from the unselected X buses in series with their capacitors, and about 25 fF from the OTA's own output devices. Leaving out the C2 and C3 bus extensions east of the array (script of commit d72ef51, `signoff extract`) took only 4.7 fF from those buses to VSS, so moving their plate-reset switches would gain little.

A VSS mesh on TopMetal1 between the top plates would give C1 back part of its margin at a high price. With 1.64 um strips between the columns and along the channels added to the script of commit a1ae000, `signoff extract signoff/core.toml crail_core` gave 2.7 fF less from X1 to OUT and the other buses, but 8.8 fF more wiring from X1 to VSS (29.7 fF) and 3.9 fF more from X0 (14.9 fF), which with the switch junctions pass the bounds on both, and the buses of C2 and C3 would put about 50 fF more on OUT. None is drawn.
