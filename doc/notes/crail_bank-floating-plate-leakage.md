# Leakage of crail_bank with floating plates

## What was seen

An operating point of crail_bank at ff_hot, with IN held at 0.8 V, OUT at 2.3 V and RST low, reported between 14 nA and 29 nA into IN whenever one or more range bits were low. The sign changed from one bit pattern to the next, and tt and ss_cold gave values of the same size. With the default tolerances even the case with all four bits high reported 28 pA at ss_cold.

## Cause

An unselected plate X_k is joined to the rest of the circuit only by off transistors and reverse-biased junctions, so its DC conductance is far below 1 fS. The operating point then has no well-defined solution for that node, and the currents that it reports are solver residue. The default abstol of 1 pA also hides every real current of interest, which is in the femtoampere to picoampere range.

## Fix

Leakage into IN is taken from a transient instead. The bank starts in reset, RST falls at 1 us, OUT ramps from 0.8 V to 2.3 V between 1.5 us and 2.5 us so that the floating plates follow it as they do in operation, and i(VIN) is averaged from 10 us to 20 us with abstol set to 1e-16. Operating points are used only where every node has a driven path, as with all four bits high.

## Run that showed it

The transient at ff_hot gave between 0.29 pA and 0.87 pA into IN over the six bit patterns (all low, each bit alone, all high), with the floating plates at 2.25 V to 2.28 V. The operating point with all four bits high and abstol of 1e-16 gave 0.79 pA, which agrees with the transient.
