# Buffer slew clipped by the fold current

## Seen

After the summed tail was raised to 5 uA for the larger Miller capacitors, the slew run at ss_cold gave 8.0 V/us on the falling edge in the PMOS region, against 11.5 V/us expected from the tail current and the capacitance.

## Cause

On a falling step in the PMOS region the whole tail goes into one bottom fold node. That node can only pass on the current that its branch carries, which was 4 uA from the top fold source. The rest of the tail was lost, and the slew followed the branch current instead of the tail.

## Fix

The top fold sources XMP3 and XMP4 now carry 5.5 uA each, above the 5.4 uA summed tail.

## Run

The slew run at ss_cold with steps from 0.7 to 1.5 V and from 1.7 to 2.45 V, measured between 30% and 70% of the step, now gives a falling slew of 10.0 V/us in the PMOS region and 8.9 V/us in the NMOS region. The rising edge in the PMOS region reaches 8.3 V/us, just under the 8.5 V/us aim.

A 5.7 uA tail with 6 uA fold sources brings that edge to 8.55 V/us and also lowers the channel slope error to 0.45% at tt. It was not kept, because the channel stability run at ff_hot then lost its operating point (see crail_buffer-fold-return-convergence.md).
