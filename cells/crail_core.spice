.subckt crail_core IN INM OUT VREF IBIAS IBBUF IBCL RST B0 B1 B2 B3 VDD VSS
Xota INM VREF OUT IBIAS IBBUF IBCL VDD VSS crail_ota
Xbank IN OUT RST B0 B1 B2 B3 VDD VSS crail_bank
.ends crail_core
