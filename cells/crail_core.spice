.subckt crail_core IN INM OUT VREF IBIAS IBBUF IBCL RST B0 B1 B2 B3 EN VDD VSS
Xota INM VREF OUT IBIAS IBBUF IBCL EN VDD VSS crail_ota
Xbank IN OUT RST B0 B1 B2 B3 VDD VSS crail_bank
.ends crail_core
