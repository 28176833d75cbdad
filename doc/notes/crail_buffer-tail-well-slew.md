# Buffer rising slew lost to the PMOS pair well

## Seen

In the slew run at ss_cold the rising edge with the input in the PMOS-pair region reached only 5.3 V/us, while the falling edge reached 11.9 V/us. The NMOS-pair region showed the mirror image, with a slower falling edge.

## Cause

The PMOS pair and the current switch had their wells tied to the common source. The well capacitance to the substrate then sits on the tail node, which follows the output during a step. On a rising edge the tail current charges that capacitance instead of the pair, and on a falling edge the discharge adds to it.

## Fix

The PMOS pair and the current switch now have their bulk on VDD, and the degeneration resistors are 0.5 um wide so that their substrate capacitance on the tail nodes is a quarter of what it was. The body effect costs about 0.1 V of PMOS-pair range, which the hand-over near 1.4 to 1.7 V still leaves.

## Run

The slew run at ss_cold with steps from 0.7 to 1.5 V and from 1.7 to 2.45 V now gives 8.5 to 9.9 V/us between 30% and 70% of the step, and 14 to 24 V/us at the steepest point.
