# Coupling between the bank's top plates

## Seen

The first drawing of the bank placed the units on a 12 um pitch with nothing between neighbouring TopMetal1 top plates. The extraction of the bank alone (`signoff extract` on crail_bank) gave 10.5 fF between X2 and X3 and 1.8 fF between X0 and X1. C0 was also coupled to OUT through the two inner dummy sites, at 2.9 fF for each C0 unit.

## Cause

On the selected range X_k is IN while every unselected plate follows OUT, so any capacitance from X_k to another plate or to OUT adds to the feedback capacitance. Adjacent TopMetal1 plates 2 um apart over 10 um of edge give several fF each, and a dummy's bottom plate (OUT) next to a C0 top plate adds its fringe to C0. The budget for the X buses alone was 8 fF on 0.3 pF (2.7 %), against the 3 % gain_typ row.

## Fix

A VSS TopMetal1 mesh runs between all top plates, which raised the pitch to 15 um. The Metal5 between the bottom plates is VSS, and the bottom plates of each row are joined on Metal4 underneath it. The X buses run in channels between the rows, with VSS Metal3 shields between neighbouring buses and slotted VSS Metal4 over them, and IN has a VSS guard on Metal2 and Metal4 between it and the top row.

## Run

`signoff extract` on the bank alone after the fix gives 0.20 to 0.73 fF between any two plates and about 1.1 fF from each plate to OUT per unit, of which 0.82 fF is inside the kit's cmim cell (measured on a single isolated unit). The cost is capacitance to VSS: 127 fF on X0, 136 fF on X1, 250 fF on X2, 281 fF on X3 and 454 fF on OUT (see crail_core-out-loading.md).
