# Channel operating point lost with some buffer netlists

## Seen

To keep the summing branches at their PMOS-region current in the NMOS region, a mirror from the steered tail returned the NMOS-pair current into the top fold nodes (2.7 uA into each). On the buffer bench it raised the NMOS-region phase margin by about 10 degrees. In the channel stability run, however, the operating point failed at tt and ff_hot (gmin and source stepping both failed), the CTIA output came out at 2.5 V and 0.85 V in the open OTA loop, and the run stopped before the buffer was measured.

Later, a version without that mirror but with a 5.7 uA tail and 6 uA fold sources lost the same operating point at ff_hot in OTA mode 1. The first cut, and the version kept here, also lose the operating point at one buffer level at ff_hot, where the bench then reads the loop at 2.3 to 2.5 V instead of the intended level.

## Cause

Not found. The channel solve from scratch at ff_hot is marginal, and small changes in the buffer decide whether gmin and source stepping succeed. The return mirror made it fail more often, likely because its diode runs at about 10 nA while the switch is off and adds a nearly flat direction for the Newton iteration.

## Fix

The return mirror is removed. XMNM3 again takes a small part of the steered tail (2.2%) out of the NMOS class-AB stack, so the output quiescent current stays at 14 to 16 uA at tt over the input range, as in the first cut. The larger fold current and the Miller changes give the NMOS region its margin instead. The bench would be more robust with an initial condition or a nodeset for the CTIA output in each mode, which is outside this cell.

## Run

With the version kept here the channel stability run completes in every OTA mode at tt, ss_cold and ff_hot. At ff_hot the buffer level near 1.75 V still comes from a transient operating point at 2.55 V.
