# Column line across the buffer's Miller capacitor

## Seen

With the input pad joined, `signoff extract signoff/channel.toml crail_channel` still failed: 7 cap_cmim and 7 rppd in the layout against 8 of each in the schematic, port COL with a MIM bottom plate and without its Miller resistor end, and xbuffer/gate_n, xbuffer/miller_p and xbuffer/miller_n unmatched.

## Cause

COL was drawn as one Metal5 run at a single height across the INN and OUT spines of crail_buffer. In the redrawn buffer those two Metal4 spines no longer overlap in height (INN ends at 71.7 µm of the buffer, OUT starts at 74.7 µm), so the run reached neither spine and crossed the Metal5 bottom plate of the Miller capacitor on the OUT side instead.

## Fix

Each buffer port is now reached at a height inside its own spine, 1 µm clear of the buffer's own Metal5 and of every other run, and INN and OUT are tapped separately and joined by a Metal5 riser east of every port spine. The script reads the spines from the buffer's labels each time it runs, so a new buffer drawing needs no change here.
