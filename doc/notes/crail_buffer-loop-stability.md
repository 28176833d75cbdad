# Buffer loop stability with weak-inversion input pairs

## Seen

The first cut had undegenerated input pairs in weak inversion, a 4 uA summed tail and two plain Miller capacitors of 145 fF on the output gates. With the loop broken at INN and 2 pF plus 20 fF on OUT, the phase margin was 8 to 27 degrees at tt, ss_cold and ff_hot, and the gain margin was negative at several input levels. The buffer would have oscillated as a follower.

## Cause

A weak-inversion pair has a fixed ratio of tail current to transconductance of about 2nUT. Once the capacitance is chosen for 8.5 V/us, the gain-bandwidth is fixed near 20 MHz at tt and higher at ss_cold. With 7 to 14 uA in the output stage and about 200 fF on each output gate, the output pole sat near 12 MHz. The mirror in the summing stage (6 um by 3 um) added a pole near 28 MHz, and the large input devices put 60 to 80 fF on each fold node.

## Fix

Each input device now has an rppd source resistor (about 32 kohm on the PMOS side and 49 kohm on the NMOS side), which brings the loop down to 6 to 10 MHz. A 83 kohm rppd in series with each Miller capacitor puts a left-half-plane zero near the output pole. The summing mirror is now 6 um by 1.5 um, and the input devices are smaller. Moving the Miller capacitors to the cascode sources made the margin worse, because the fold nodes carry too much capacitance.

## Run

The loop-gain run at each corner with INP at 0.9, 1.55 and 2.2 V now gives 62 to 82 degrees. The loop is broken by a unity voltage-controlled source from OUT with the AC source in series into INN.
