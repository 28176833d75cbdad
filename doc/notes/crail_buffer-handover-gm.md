# Buffer transconductance bump at the pair hand-over

## Seen

The ramp run (INP rising at 4.2 V/us from 0.8 to 2.4 V) shows a follower lag of 105 to 127 mV in the single-pair regions. At the hand-over the lag dips by 30 to 50 mV, to 78 mV near 1.7 V at tt, 88 mV near 1.9 V at ss_cold and 71 mV near 1.4 V at ff_hot. The loop-gain sweep shows the same region: the unity-gain frequency rises from about 6 MHz to 10 to 11.6 MHz, and the phase margin falls to 57 degrees at ss_cold (1.7 V) and 53 degrees at ff_hot (1.2 V). The three measured levels (0.9, 1.55 and 2.2 V) stay at 62 degrees or more.

In the channel the lag read as a slope error. The linearity row came out at 0.80% at tt, with the 10 uA slope over 0.95 to 2.15 V higher than ten times the 1 uA slope.

## Cause

The source resistors make each pair's transconductance close to 1/R whatever its tail current. With the summed tail held constant, both pairs conduct at the hand-over and the transconductance nearly doubles. Only undegenerated weak-inversion pairs keep it constant with a constant tail.

For a fixed slew rate the lag is set by the ratio of tail current to transconductance, which is 2nUT for a weak-inversion pair plus R times the tail current. The size of the dip grows with the resistive part of that ratio, and the mean lag grows with the whole of it.

## Fix

The source resistors are now 4.7 kohm on the PMOS pair and 6.2 kohm on the NMOS pair, about a third of the device 1/gm, so the pairs stay close to weak-inversion behaviour. The NMOS resistors are the longer pair because the NMOS side had about 10% more transconductance at the same current, and lowering its tail instead would have cost rising slew in the NMOS region. The loop now crosses near 14 MHz at tt in both single-pair regions, and the phase margin comes from the compensation and output stage instead (see crail_buffer-loop-bandwidth.md).

The dip is smaller but still present, because the remaining degeneration and the moderate inversion of the pairs still add transconductance where both conduct.

## Run

The ramp run at 3.0 V from 0.95 to 2.30 V now gives a lag of 54 to 59 mV at tt and ss_cold and 58 to 71 mV at ff_hot. The lag at 0.95 V and at 2.30 V differ by 3.8 mV at tt, -2.1 mV at ss_cold and 13 mV at ff_hot, and the spread over the range is 15 mV at tt and ss_cold and 23 mV at ff_hot. The channel linearity run now gives 0.52% at tt, 0.31% at ss_cold and 0.61% at ff_hot.
