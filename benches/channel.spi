* the channel as signoff/crail.toml simulates it: the drawn blocks as leaves, joined as in
* cells/crail_channel.spice, with the wiring between them as lumped loads
.subckt crail_channel IN COL VREF IBIAS RST B0 B1 B2 B3 TESTEN VTEST EN VDD VSS
Xcore IN IN CTIA VREF IBIAS IBBUF IBCL RST B0 B1 B2 B3 EN VDD VSS crail_core
Xclamp IN IBCL EN VDD VSS crail_clamp
Xbuffer CTIA COL COL IBBUF EN VDD VSS crail_buffer
Xinject IN VTEST TESTEN VDD VSS crail_inject

* wire loads
* the wiring of the drawn channel outside its blocks, from its extraction: the bump pad and its
* route on IN, the route from the core's output to the buffer, and the column route
Xwire_in IN VSS cparasitic c=33f
Xwire_ctia CTIA VSS cparasitic c=7f
Xwire_col COL VSS cparasitic c=13f
.ends crail_channel
