.subckt crail_buffer INP INN OUT IB EN VDD VSS

* standby
* with EN low every gate sits on its rail and the output pair hangs on switched rails, so COL is released
XENP en_n EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
XENN en_n EN VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
XOFFIB IB EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; reference gate to VDD, the ota's sink is off too
XOFFSP stack_p EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; pmos stack gates to VDD
XOFFAP ab_p EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; class-ab pmos gates to VDD
XOFFCP cascode_p EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; pmos cascode gates to VDD
XOFFBP branch_p EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; summing node, else held by leakage alone
XOFFGP gate_p EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; output pmos gate to VDD
XOFFRP rail_sp EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; stack replica rail, away from COL
XOFFSR switch_ref en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; switch reference to VSS
XOFFCN cascode_n en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; nmos cascode gates to VSS
XOFFAN ab_n en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; class-ab nmos gates to VSS
XOFFSN stack_n en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; nmos stack gates to VSS
XOFFST steer en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; steer mirror gates to VSS
XOFFBN branch_n en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; fold sink gates to VSS
XOFFGN gate_n en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; output nmos gate to VSS
XOFFRN rail_sn en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; stack replica rail
XOFFTP tail_p en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; pmos pair sources low, so the pair stays off at any COL
XOFFTN tail_n en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; nmos pair tail
XOFFFP1 fold_p1 en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; fold node low, an nmos pair on at a high COL then carries nothing
XOFFFP2 fold_p2 en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; matches XOFFFP1
XOFFFN1 fold_n1 en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; fold node low
XOFFFN2 fold_n2 en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; matches XOFFFN1

* bias mirror
XMPB IB IB VDD VDD sg13_hv_pmos w=5u l=2u ng=1 ; 2.5 uA diode, long l for mirror accuracy
XMPT tail_p IB VDD VDD sg13_hv_pmos w=10.8u l=2u ng=1 ; 5.4 uA summed tail sets the slew on the larger miller caps
XMP3 fold_p1 IB VDD VDD sg13_hv_pmos w=11u l=2u ng=4 ; four fingers interdigitated with XMP4; 5.5 uA, above the summed tail so slew is not clipped in the fold
XMP4 fold_p2 IB VDD VDD sg13_hv_pmos w=11u l=2u ng=4 ; matches XMP3
XMPB1 switch_ref IB VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 ; about 0.1 uA, only a level
XMPB2 cascode_n IB VDD VDD sg13_hv_pmos w=1u l=2u ng=1 ; 0.5 uA reference branch
XMPB3 ab_n IB VDD VDD sg13_hv_pmos w=4u l=2u ng=1 ; 2 uA into the nmos class-ab stack; the output current goes with its square
* keep the steer mirror conducting while the switch is off. without it the nmos tail floats at the
* level it reached during an overload and the pair turns on late at the hand-over
XMPB4 steer IB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 ; 0.15 uA trickle through the off nmos pair

* reference diodes
* one weak-inversion vgs puts the pair hand-over at 0.3 to 0.65 V, below VREF at every corner, so the
* signal range sees the nmos pair alone and the lag has no hand-over step in it
XMNSW switch_ref switch_ref VSS VSS sg13_hv_nmos w=20u l=1u ng=2 ; two 10 um fingers to fit the row; tracks the nmos pair vgs over the corners
XMNC cascode_n cascode_n VSS VSS sg13_hv_nmos w=1u l=8u ng=1 ; weak w/l gives vgs of the cascode plus the mirror headroom
XMNS2 ab_n ab_n stack_n VSS sg13_hv_nmos w=8u l=1u ng=1 ; XMN8 replica at 2 uA
XFNS rail_sn EN VSS VSS sg13_hv_nmos w=1.84u l=0.6u ng=1 ; XFN at the stack's scale
XMNS1 stack_n stack_n rail_sn VSS sg13_hv_nmos w=4.6u l=0.6u ng=1 ; 1/11 of XMNO at 2 uA, about 27 uA quiescent output current at tt; 4x the area of a 0.5 uA stack halves the vt mismatch that spread the output current and the buffer margin
XMNB1 ab_p stack_n VSS VSS sg13_hv_nmos w=4.6u l=0.6u ng=1 ; copies the stack current into the pmos stack, as large as XMNS1 for matching
XMNB2 cascode_p stack_n VSS VSS sg13_hv_nmos w=1.15u l=0.6u ng=1 ; a quarter of the stack current into XMPC, only a bias level
XMPS1 stack_p stack_p rail_sp rail_sp sg13_hv_pmos w=7.2u l=0.5u ng=1 ; 1/12 of XMPO at 2 uA, matches the nmos side quiescent current, source and well on their own rail as XMPO's
XHPS rail_sp en_n VDD VDD sg13_hv_pmos w=1.7u l=1u ng=1 ; XHP at the stack's scale, so the header drop does not move the quiescent current
XMPS2 ab_p ab_p stack_p VDD sg13_hv_pmos w=16u l=1u ng=2 ; two 8 um fingers to fit the row; XMP8 replica at 2 uA
XMPC cascode_p cascode_p VDD VDD sg13_hv_pmos w=1u l=8u ng=1 ; weak w/l gives vsg of the cascode plus the source headroom

* input pairs and current switch
* the pmos pair bulk sits on VDD because a well tied to the tail loads it and costs a third of the rising slew
XMP1 fold_n1 INN source_p1 VDD sg13_hv_pmos w=50u l=1u ng=8 ; eight fingers for the common-centroid pair; weak inversion at 2.7 uA, carries the tail only below the hand-over
XMP2 fold_n2 INP source_p2 VDD sg13_hv_pmos w=50u l=1u ng=8 ; matches XMP1
XRP1 source_p1 tail_p VSS rppd w=0.5u l=9u b=0 ; about 4.7 kohm, a third of 1/gm
XRP2 source_p2 tail_p VSS rppd w=0.5u l=9u b=0 ; matches XRP1
XMSW steer switch_ref tail_p VDD sg13_hv_pmos w=80u l=1u ng=8 ; 10 um fingers to fit the row; low vsg finishes the hand-over before 0.8 V at ss_cold
XMNM1 steer steer VSS VSS sg13_hv_nmos w=10u l=2u ng=1 ; mirror input for the steered tail
XMNM2 tail_n steer VSS VSS sg13_hv_nmos w=8.2u l=2u ng=1 ; 0.82 ratio, the lowest that keeps the rising slew in the nmos region
* the nmos pair lowers the current in both summing branches, and the class-ab loop would raise the
* output current by as much. taking a little of the nmos stack current at the same time keeps it flat
XMNM3 ab_n steer VSS VSS sg13_hv_nmos w=0.5u l=4.5u ng=1 ; 2.2 percent of the steered tail
XMN1 fold_p1 INN source_n1 VSS sg13_hv_nmos w=20u l=1u ng=4 ; four fingers for the common-centroid pair; weak inversion at 2.2 uA, the only pair from VREF up
XMN2 fold_p2 INP source_n2 VSS sg13_hv_nmos w=20u l=1u ng=4 ; matches XMN1
XRN1 source_n1 tail_n VSS rppd w=0.5u l=12u b=0 ; about 6.2 kohm, holds the loop at 15 to 18 MHz at tt
XRN2 source_n2 tail_n VSS rppd w=0.5u l=12u b=0 ; matches XRN1

* folded cascode summing
XMP5 branch_p cascode_p fold_p1 VDD sg13_hv_pmos w=10u l=1u ng=1 ; near weak inversion for a high fold pole
XMP6 gate_p cascode_p fold_p2 VDD sg13_hv_pmos w=10u l=1u ng=1 ; matches XMP5
XMN5 branch_n cascode_n fold_n1 VSS sg13_hv_nmos w=10u l=1u ng=1 ; low vgs keeps XMN3 saturated while slewing
XMN6 gate_n cascode_n fold_n2 VSS sg13_hv_nmos w=10u l=1u ng=1 ; matches XMN5
XMN3 fold_n1 branch_n VSS VSS sg13_hv_nmos w=6u l=1.5u ng=4 ; four fingers interdigitated with XMN4; small gate keeps the mirror pole above 60 MHz
XMN4 fold_n2 branch_n VSS VSS sg13_hv_nmos w=6u l=1.5u ng=4 ; matches XMN3

* floating source and class-ab control
XMP7 branch_n ab_p branch_p VDD sg13_hv_pmos w=10u l=1u ng=1 ; copy of XMP8 so supply changes cancel
XMN7 branch_p ab_n branch_n VSS sg13_hv_nmos w=5u l=1u ng=1 ; copy of XMN8
XMP8 gate_n ab_p gate_p VDD sg13_hv_pmos w=10u l=1u ng=1 ; weak inversion at 1.5 to 3 uA
XMN8 gate_p ab_n gate_n VSS sg13_hv_nmos w=5u l=1u ng=1 ; weak inversion at 1 to 1.5 uA

* output and compensation
XMPO OUT gate_p rail_p rail_p sg13_hv_pmos w=85u l=0.5u ng=9 ; moderate inversion at about 27 uA at tt, small gate for the output pole
XMNO OUT gate_n rail_n VSS sg13_hv_nmos w=50u l=0.6u ng=5 ; moderate inversion at about 27 uA at tt, small gate for the output pole

* switched output rails
* XMPO sits in a well of its own on rail_p. With its well on VDD its drain junction alone leaks about
* 0.5 nA into COL at ff_hot, and its channel several nA at zero vgs, so in standby everything that
* reaches COL from above has to pass the small header first. rail_p and rail_n are left to leakage
* in standby, because a pull to either rail would undo the stack
XHP rail_p en_n VDD VDD sg13_hv_pmos w=20u l=1u ng=2 ; 20 squares leak 0.3 to 0.6 nA at ff_hot, about 0.6 kohm in operation
XFN rail_n EN VSS VSS sg13_hv_nmos w=20u l=0.6u ng=2 ; stacks XMNO's off current, about 0.1 kohm in operation
XCP gate_p miller_p cap_cmim w=12.4u l=12.4u ; 235 fF, large against the output gates for pole splitting
XRP miller_p OUT VSS rppd w=1u l=130u b=0 ; about 34 kohm, zero near the output pole; 40 kohm let the loop gain flatten near 0 dB at ss_cold and cross late
XCN gate_n miller_n cap_cmim w=12.4u l=12.4u ; matches XCP
XRN miller_n OUT VSS rppd w=1u l=130u b=0 ; matches XRP
.ends
