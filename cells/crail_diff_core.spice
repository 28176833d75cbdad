.subckt crail_diff_core INS INR INMS INMR OUTS OUTR VREF IBIAS IBBUFS IBBUFR IBCLS IBCLR RST B0 B1 B2 B3 EN VDD VSS
Xota INMS INMR VREF OUTS OUTR IBIAS IBBUFS IBBUFR IBCLS IBCLR EN VDD VSS crail_ota_fd
Xbanks INS OUTS RST B0 B1 B2 B3 VDD VSS crail_bank
Xbankr INR OUTR RST B0 B1 B2 B3 VDD VSS crail_bank

* wire loads
* each side as the drawn single-ended core extracts, until this core is drawn: the output with the
* bank's bottom plates and straps, and the input route
Xwire_outs OUTS VSS cparasitic c=240f
Xwire_outr OUTR VSS cparasitic c=240f
Xwire_ins INS VSS cparasitic c=30f
Xwire_inr INR VSS cparasitic c=30f
.ends crail_diff_core
