# Time step failure in the clamp overload testbench

## What was seen

The overload testbench of crail_clamp stopped with "timestep too small" at 6.5 us, on the edge where reset closes after the 20 uA overload. The node named in the message was first the replica source and then IBCL. The clamp itself had behaved as expected up to that point.

## Cause

The stand-in amplifier was an ideal voltage-controlled source of gain 1e4 with a hard min and max clip, and reset was an ideal switch of 500 ohm. When the switch closed with OUT clipped near VDD and IN near 0.3 V, the loop through the ideal source had no time constant, so the solver could not find a step small enough to follow it. The failure belongs to the testbench and not to the block.

## Fix

The stand-in was replaced by a transconductance of 200 uS into 1 pF with 50 Mohm of output resistance (gain 1e4), clipped by two diodes to fixed levels, and reset became a smooth conductance driven by a reset waveform with 10 ns edges. The same testbench then ran to its end at tt, ss_cold and ff_hot.

## Run that showed it

With the fixed testbench, IN returned to within 1 mV of its final level (0.7999 V) 64 ns to 65 ns after reset closed at every corner. The clamp gate stayed within 10 mV of its DC value throughout.
