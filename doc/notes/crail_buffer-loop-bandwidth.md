# Buffer loop bandwidth limited by the Miller zero and the output gates

## Seen

With the source resistors removed, the loop crossed at 21 MHz at tt with a 27 degree phase margin. Raising the output current from 8 to 24 uA made it worse, because the crossover moved up to 31 MHz. With the 83 kohm Miller resistors at a lower value the margin reached 57 to 61 degrees in the PMOS region but only 38 to 41 degrees in the NMOS region.

## Cause

The 83 kohm resistor in series with each 158 fF Miller capacitor puts the compensation zero near 12 MHz, below the new crossover. Above the zero the Miller branch acts as a resistor, so the loop gain there follows the output transconductance and more output current raises the crossover instead of the margin. The output gates (about 200 fF each with the first-cut devices) were also comparable to the Miller capacitors, which weakens the pole splitting.

The NMOS region loses margin because the NMOS pair draws its current from the top fold sources. The summing branches and the floating class-AB devices run at about half their PMOS-region current there, and every internal pole of the summing stage drops with them.

## Fix

The Miller capacitors are now 235 fF with 34 kohm in series, and the summed tail is 5.4 uA so that the slew stays near 9 V/us. The output devices are half as wide (85 um PMOS, 50 um NMOS) and carry about 14 uA, which gives more transconductance per unit of gate capacitance. The light degeneration of the pairs holds the crossover near 14 MHz at tt, 16.5 MHz at ss_cold and 12 MHz at ff_hot.

The margin depends on the Miller resistor in opposite ways at the corners. A longer resistor (155 um) helps ff_hot and costs ss_cold 8 degrees at the hand-over, and a shorter one (122 um) does the reverse, so 130 um is the balance.

## Run

The loop-gain sweep from 0.8 to 2.3 V in 0.1 V steps into 2 pF plus 20 fF gives at least 67.8 degrees at tt, 62.2 degrees at ss_cold and 62.4 degrees at ff_hot, with the lowest values at the hand-over. The channel stability run gives 67.1, 63.3 and 63.1 degrees. The supply current at tt and 3.3 V is 38.5 to 40.0 uA over the input range.
