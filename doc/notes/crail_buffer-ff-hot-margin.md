# Buffer phase margin at ff_hot in the nmos-pair range

## Seen

Once the hand-over lay below VREF, the phase margin at tt and ss_cold was 75 to 80 degrees over the whole range, but at ff_hot it was 65.0 to 66.5 degrees at 3.6 V and 61.5 to 62.6 degrees at 3.0 V, falling as the input rose. At ff_hot with a 3.0 V supply the lag overshot after the ramp start (67.6 mV at 0.95 V against 61.6 mV at 1.1 V), which made the lag change 9.9 mV against the 8 mV aim.

## Cause

The output pole (about 14 uA in the output devices into 2 pF) sits closest to the crossover at ff_hot, where the output devices have the least transconductance per unit current. The Miller resistor sets a zero that helps there, but a longer resistor also raises the crossover, most at ss_cold, where the wcs resistor is longest.

## Fix

The class-AB stack devices XMNS1, XMNB1 and XMNB2 are narrower (1.15 um in place of 1.4 um) and XMPS1 is 1.8 um in place of 2.2 um, which raises the quiescent output current to about 17 uA. The Miller resistors are 155 um (about 40 kohm) in place of 130 um. The supply power at tt rises from 434.8 to 442.5 uW.

## Run

Buffer block deck, worst phase margin over 0.8 to 2.3 V, and lag change:

| step | ff_hot, 3.0 V | ff_hot | ss_cold |
|---|---|---|---|
| hand-over moved, 130 um resistors | 61.5 deg, 9.9 mV | 65.0 deg, 6.3 mV | 78.0 deg, 4.0 mV |
| resistors 145 um | 62.7 deg, 8.1 mV | 66.1 deg, 4.7 mV | 75.3 deg, 5.0 mV |
| resistors 160 um | 63.4 deg, 6.4 mV | 66.8 deg, 4.4 mV | 67.5 deg, 6.5 mV |
| resistors 190 um | 63.2 deg, 4.4 mV | 65.6 deg, 4.2 mV | 44.4 deg, 9.4 mV |
| nmos degeneration 20 um, resistors 160 um | 67.7 deg, 5.8 mV | 71.3 deg, 4.6 mV | 85.2 deg, 9.4 mV |
| resistors 155 um, output near 17 uA (kept) | 66.5 deg, 4.5 mV | 69.6 deg, 4.3 mV | 69.6 deg, 6.5 mV |

The longer nmos degeneration gave the best margin but raised the lag to 70 mV, and its slow build-up after the ramp start gave 9.4 mV at ss_cold. A wider nmos pair (30 um) cost 3 degrees at ff_hot and 9 degrees at ss_cold.

In the channel stability bench the buffer margin is now 76.8 degrees at tt, 72.0 at ss_cold, 69.3 at ff_hot and 66.1 at ff_hot with a 3.0 V supply, each at the top level (2.2 V). The ten mismatch samples at tt (`signoff sim signoff/crail.toml stability --corner tt --samples 10`) give 66.9 to 83.2 degrees.
