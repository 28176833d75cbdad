# Node guesses on the extracted channel

## Seen

benches/nodeset.spi names nodes inside the blocks by their schematic hierarchy (v(xchannel.xcore.xota_tail), v(xchannel.xbuffer.ab_n)). With every block drawn, signoff/crail.toml still simulates the blocks as leaves, and each extracted leaf keeps the schematic's net names, so those guesses stay valid there. The whole extracted channel of signoff/channel.toml is one flat subcircuit, in which the same nets carry their path inside the channel with the dots turned into underscores (xcore/xota/tail becomes xcore_xota_tail).

## How the names were found

Every guess of benches/nodeset.spi was matched against the device and capacitor terminals and the port line of build/extracted/crail_channel.spice (`signoff extract signoff/channel.toml crail_channel`), with its dots replaced by underscores. All 23 names exist there, including the clamp's lift (xclamp_lift). The channel's own output net is ctia.

## Fix

benches/channel/nodeset.spi holds the same guesses on the flattened names, and the decks of signoff/channel.toml include it in place of benches/nodeset.spi.
