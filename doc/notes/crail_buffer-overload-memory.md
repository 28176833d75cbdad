# Buffer memory of an overload through the off NMOS tail

## Seen

In the channel overload run the column slope after the overload differed from that of the quiet reference ramp once the input reached the hand-over near 1.28 V. The recovery figure was 1.37% at tt and did not change with a tighter tolerance or a smaller time step. A bench with the buffer alone showed the same thing. With the input held at 3.29 V for 5 us, then at 0.8 V for 0.7 us, then ramped at 0.417 V/us, the window slope near 1.29 V was 1.8% below that of a ramp from a long quiet state at 0.8 V.

## Cause

At low input the current switch is off and the steer mirror carries no current. The steer diode and the NMOS tail node then have no device that sets their level. They keep the charge left from the overload, when the NMOS pair carried the whole tail with its sources near 2.5 V, and decay only through subthreshold leakage. When the switch turns on again, part of the steered current goes into restoring those nodes, so the NMOS pair comes in later than after a quiet start.

A sink on the NMOS tail alone was tried first. It held the pair sources but left the steer diode floating, and the window error fell only to 0.53%.

## Fix

XMPB4 feeds 0.15 uA from the bias mirror into the steer diode at all times. The diode, the NMOS tail and the pair sources then sit at a level set by that trickle, whatever came before. The trickle adds a small NMOS-pair transconductance in the PMOS region, which the tail ratio already covers.

## Run

The buffer bench now gives a window error under 0.001% at tt, ss_cold and ff_hot. The channel overload run gives a recovery error of 1.2e-5% at tt, 0.0034% at ss_cold and 0.0023% at ff_hot.
