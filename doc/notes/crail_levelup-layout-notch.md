# Metal1 notch at the in_bar riser

## Seen

The first drawing of crail_levelup passed LVS but failed one DRC rule, M1.b (0.18 um Metal1 space or notch) at (1.465, 4.68), in `signoff run signoff/levelup.toml --only drc,lvs`.

## Cause

The Metal1 to Metal3 riser of in_bar sat on the first inverter's drain join at the height of the pull-down gate buses (4.93 um). Its 0.4 um pad came within 0.1 um of the in_bar line to the second inverter's gate (4.5 um), and both belong to the same net, so the gap was a notch.

## Fix

The riser now sits on the in_bar line itself, at 4.5 um and clear of both drain joins, and Metal3 steps up to the bus height only at the pull-down's gate.
