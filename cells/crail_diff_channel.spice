.subckt crail_diff_channel INS INR COLP COLN VREF IBIAS RST B0 B1 B2 B3 TESTEN VTEST EN VDD VSS
Xcore INS INR INS INR OUTS OUTR VREF IBIAS IBBUFS IBBUFR IBCLS IBCLR RST B0 B1 B2 B3 EN VDD VSS crail_diff_core

* clamps
* EN on VDD keeps each clamp's standby twin off, because the core splits the pin current between
* the two replicas itself
Xclamps INS IBCLS VDD VDD VSS crail_clamp
Xclampr INR IBCLR VDD VDD VSS crail_clamp

* column buffers
Xbuffers OUTS COLP COLP IBBUFS EN VDD VSS crail_buffer
Xbufferr OUTR COLN COLN IBBUFR EN VDD VSS crail_buffer

* test units
* the INR unit never steps, it gives INR the same capacitance as INS
Xinjects INS VTEST TESTEN VDD VSS crail_inject
Xinjectr INR VTEST VSS VDD VSS crail_inject

* wire loads
* the drawn single-ended channel's wiring on each side, the bump pad and input route, the output
* route to the buffer and the column route
Xwire_ins INS VSS cparasitic c=33f
Xwire_inr INR VSS cparasitic c=33f
Xwire_outs OUTS VSS cparasitic c=7f
Xwire_outr OUTR VSS cparasitic c=7f
Xwire_colp COLP VSS cparasitic c=13f
Xwire_coln COLN VSS cparasitic c=13f
.ends crail_diff_channel
