# Buffer transconductance bump at the pair hand-over

## Seen

The ramp run (INP rising at 4.2 V/us from 0.8 to 2.4 V) shows a follower lag of 105 to 127 mV in the single-pair regions. At the hand-over the lag dips by 30 to 50 mV, to 78 mV near 1.7 V at tt, 88 mV near 1.9 V at ss_cold and 71 mV near 1.4 V at ff_hot. The loop-gain sweep shows the same region: the unity-gain frequency rises from about 6 MHz to 10 to 11.6 MHz, and the phase margin falls to 57 degrees at ss_cold (1.7 V) and 53 degrees at ff_hot (1.2 V). The three measured levels (0.9, 1.55 and 2.2 V) stay at 62 degrees or more.

## Cause

The source resistors make each pair's transconductance close to 1/R whatever its tail current. With the summed tail held constant, both pairs conduct at the hand-over and the transconductance nearly doubles. Only undegenerated weak-inversion pairs keep it constant with a constant tail, and those set the loop near 20 MHz, which the output stage cannot hold at 60 degrees into 2 pF within the current budget.

## Fix

Not made in this cut. A hand-over that also steers the degeneration, or a larger output stage that allows undegenerated pairs, would remove the bump.

## Run

The ramp run and the loop-gain sweep over nine input levels at tt, ss_cold and ff_hot.
