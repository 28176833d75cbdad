.subckt crail_buffer INP INN OUT IB VDD VSS

* bias mirror
XMPB IB IB VDD VDD sg13_hv_pmos w=10u l=2u ng=1 ; 5 uA diode, long l for mirror accuracy
XMPT tail_p IB VDD VDD sg13_hv_pmos w=8u l=2u ng=1 ; 4 uA summed tail
XMP3 fold_p1 IB VDD VDD sg13_hv_pmos w=8u l=2u ng=1 ; 4 uA, above the nmos pair tail so slew is not clipped
XMP4 fold_p2 IB VDD VDD sg13_hv_pmos w=8u l=2u ng=1 ; matches XMP3
XMPB1 switch_ref IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 ; 0.5 uA reference branch
XMPB2 cascode_n IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 ; 0.5 uA reference branch
XMPB3 ab_n IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 ; 0.5 uA into the nmos class-ab stack

* reference diodes
XMNSW2 switch_ref switch_ref switch_mid VSS sg13_hv_nmos w=4u l=2u ng=1 ; two vgs put the hand-over near 1.4 V at tt
XMNSW1 switch_mid switch_mid VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; same as XMNSW2
XMNC cascode_n cascode_n VSS VSS sg13_hv_nmos w=1u l=8u ng=1 ; weak w/l gives vgs of the cascode plus the mirror headroom
XMNS2 ab_n ab_n stack_n VSS sg13_hv_nmos w=2u l=1u ng=1 ; XMN8 replica at 0.5 uA
XMNS1 stack_n stack_n VSS VSS sg13_hv_nmos w=9u l=0.6u ng=1 ; XMNO replica, sets the quiescent output current
XMNB1 ab_p stack_n VSS VSS sg13_hv_nmos w=9u l=0.6u ng=1 ; copies the stack current into the pmos stack
XMNB2 cascode_p stack_n VSS VSS sg13_hv_nmos w=9u l=0.6u ng=1 ; copies the stack current into XMPC
XMPS1 stack_p stack_p VDD VDD sg13_hv_pmos w=14u l=0.5u ng=1 ; XMPO replica, sets the quiescent output current
XMPS2 ab_p ab_p stack_p VDD sg13_hv_pmos w=4u l=1u ng=1 ; XMP8 replica at 0.5 uA
XMPC cascode_p cascode_p VDD VDD sg13_hv_pmos w=1u l=8u ng=1 ; weak w/l gives vsg of the cascode plus the source headroom

* input pairs and current switch
* the pmos pair bulk sits on VDD because a well tied to the tail loads it and costs a third of the rising slew
XMP1 fold_n1 INN source_p1 VDD sg13_hv_pmos w=50u l=1u ng=2 ; weak inversion at 2 uA, gm close to linear in current
XMP2 fold_n2 INP source_p2 VDD sg13_hv_pmos w=50u l=1u ng=2 ; matches XMP1
XRP1 source_p1 tail_p VSS rppd w=0.5u l=62u b=0 ; about 32 kohm, pulls the loop down to about 7 MHz
XRP2 source_p2 tail_p VSS rppd w=0.5u l=62u b=0 ; matches XRP1
XMSW steer switch_ref tail_p VDD sg13_hv_pmos w=20u l=1u ng=1 ; wide enough to take the whole tail within about 0.35 V
XMNM1 steer steer VSS VSS sg13_hv_nmos w=10u l=2u ng=1 ; mirror input for the steered tail
XMNM2 tail_n steer VSS VSS sg13_hv_nmos w=9.2u l=2u ng=1 ; 0.92 ratio evens out the higher nmos gm
* the nmos pair lowers the current in both summing branches, and the class-ab loop would raise the output current by as much. this device takes a little of the nmos stack current at the same time, which keeps the output current flat over the input range
XMNM3 ab_n steer VSS VSS sg13_hv_nmos w=0.5u l=2.8u ng=1 ; 3.6 percent of the steered tail
XMN1 fold_p1 INN source_n1 VSS sg13_hv_nmos w=20u l=1u ng=1 ; weak inversion at 1.85 uA
XMN2 fold_p2 INP source_n2 VSS sg13_hv_nmos w=20u l=1u ng=1 ; matches XMN1
XRN1 source_n1 tail_n VSS rppd w=0.5u l=95u b=0 ; about 49 kohm, matches the nmos gm to the pmos side
XRN2 source_n2 tail_n VSS rppd w=0.5u l=95u b=0 ; matches XRN1

* folded cascode summing
XMP5 branch_p cascode_p fold_p1 VDD sg13_hv_pmos w=10u l=1u ng=1 ; near weak inversion for a high fold pole
XMP6 gate_p cascode_p fold_p2 VDD sg13_hv_pmos w=10u l=1u ng=1 ; matches XMP5
XMN5 branch_n cascode_n fold_n1 VSS sg13_hv_nmos w=10u l=1u ng=1 ; low vgs keeps XMN3 saturated at 8 uA while slewing
XMN6 gate_n cascode_n fold_n2 VSS sg13_hv_nmos w=10u l=1u ng=1 ; matches XMN5
XMN3 fold_n1 branch_n VSS VSS sg13_hv_nmos w=6u l=1.5u ng=1 ; small gate keeps the mirror pole above 60 MHz
XMN4 fold_n2 branch_n VSS VSS sg13_hv_nmos w=6u l=1.5u ng=1 ; matches XMN3

* floating source and class-ab control
XMP7 branch_n ab_p branch_p VDD sg13_hv_pmos w=10u l=1u ng=1 ; copy of XMP8 so supply changes cancel
XMN7 branch_p ab_n branch_n VSS sg13_hv_nmos w=5u l=1u ng=1 ; copy of XMN8
XMP8 gate_n ab_p gate_p VDD sg13_hv_pmos w=10u l=1u ng=1 ; weak inversion at 1 to 2.5 uA
XMN8 gate_p ab_n gate_n VSS sg13_hv_nmos w=5u l=1u ng=1 ; weak inversion at 0.7 to 1.3 uA

* output and compensation
XMPO OUT gate_p VDD VDD sg13_hv_pmos w=170u l=0.5u ng=17 ; near weak inversion at 5 to 10 uA for gm into 2 pF
XMNO OUT gate_n VSS VSS sg13_hv_nmos w=100u l=0.6u ng=10 ; near weak inversion at 5 to 10 uA for gm into 2 pF
XCP gate_p miller_p cap_cmim w=10.2u l=10.2u ; 158 fF, two of them against the 4 uA tail give the slew
XRP miller_p OUT VSS rppd w=1u l=320u b=0 ; about 83 kohm, left-half-plane zero near the output pole
XCN gate_n miller_n cap_cmim w=10.2u l=10.2u ; matches XCP
XRN miller_n OUT VSS rppd w=1u l=320u b=0 ; matches XRP
.ends
