# Bump pad left on a net of its own

## Seen

The first `signoff extract signoff/channel.toml crail_channel` reported 79 nets in the layout against 78 in the schematic, and port IN without any of its devices. Every device of the input node (the bank's range and reset switches, the input pair, the clamp follower and the test capacitor) sat on one unnamed net, while the IN label named only the pad.

## Cause

The kit's bondpad with bottomMetal TM1 draws TopMetal2 as a full octagon but TopMetal1 only as a ring, about 4 µm wide, under its TopVia2 cuts. The TopVia1 that joined the input line to the pad was placed 10 µm from the pad's centre, inside the ring's opening, so it had no TopMetal1 above it.

## Fix

The via stack from the Metal3 input line now rises 13 µm east of the pad's centre, under the ring and between two TopVia2 cuts. The same command then matched the schematic, and `signoff run signoff/channel.toml --only drc,lvs,pex` passed.
