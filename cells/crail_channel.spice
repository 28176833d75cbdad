.subckt crail_channel IN COL VREF IBIAS RST B0 B1 B2 B3 TESTEN VTEST EN VDD VSS
Xcore IN IN CTIA VREF IBIAS IBBUF IBCL RST B0 B1 B2 B3 EN VDD VSS crail_core
Xclamp IN IBCL EN VDD VSS crail_clamp
Xbuffer CTIA COL COL IBBUF EN VDD VSS crail_buffer
Xinject IN VTEST TESTEN VDD VSS crail_inject
.ends crail_channel
