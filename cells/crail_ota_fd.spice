.subckt crail_ota_fd INS INR VREF OUTS OUTR IBIAS IBBUFS IBBUFR IBCLS IBCLR EN VDD VSS

* standby
* with EN low the pin current feeds both clamp replicas, and every bias gate sits on its rail
XENP en_n EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
XENN en_n EN VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
XPASS IBIAS EN bias_top VSS sg13_hv_nmos w=2u l=0.6u ; about 10 mV in series with the pin, outside the mirror
XOFFB bias en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; nmos mirror gates to VSS
XOFFBT bias_top en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; nmos cascode gates to VSS
XOFFNC vnc en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; fold cascode gates to VSS
XOFFP vbp EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; pmos mirror gates to VDD
XOFFPC vpc EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; load cascode gates to VDD
XOFFCM cmfb EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; controlled load gates to VDD
XOFFOS OUTS en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; holds OUTS low
XOFFOR OUTR en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; holds OUTR low

* standby split of the pin current
* the two replicas and a half replica share the pin current in the ratio of their sizes, so each
* replica keeps 2 uA of the 5 uA. The clamps' own twins stay off in this channel
XSTEERS IBIAS en_n IBCLS VSS sg13_hv_nmos w=2u l=0.6u ; into the INS clamp replica
XSTEERR IBIAS en_n IBCLR VSS sg13_hv_nmos w=2u l=0.6u ; into the INR clamp replica
XSTEERD IBIAS en_n spill VSS sg13_hv_nmos w=2u l=0.6u ; into the half replica
XSPILL spill spill spill_lift VSS sg13_hv_nmos w=8u l=2u ng=1 ; half of a clamp replica, one of its 8 um fingers
XSPILL1 spill_lift spill_mid VSS rppd w=0.5u l=24u b=9 ; two clamp lift units in series, twice the lift resistance
XSPILL2 spill_mid VSS VSS rppd w=0.5u l=24u b=9 ; second unit

* nmos bias from ibias
* the pin current runs through two stacked diodes. The upper one biases the cascodes of the reference
* branches from the pin alone, because a cascode gate taken from vnc, which these branches make,
* gave the bias a second state with no current
XNREFC bias_top bias_top bias VSS sg13_hv_nmos w=5u l=2u ng=2 ; matches XNREF, so each cascode holds its sink at the diode's own drain level
XNREF bias bias VSS VSS sg13_hv_nmos w=5u l=2u ng=2 ; two 2.5u/2u units at 2.5 ua, the finger of every nmos mirror
XNBUFS IBBUFS bias VSS VSS sg13_hv_nmos w=1.76u l=2u ng=1 ; three quarters of a trimmed unit, 1.9 ua, about 40 ua in the OUTS buffer
XNBUFR IBBUFR bias VSS VSS sg13_hv_nmos w=0.59u l=2u ng=1 ; a quarter unit, 0.6 ua, about 15 ua in the OUTR buffer, which carries only common and slow signals
XNTAIL vbp_c bias VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 ; one unit, 2.5 ua for the pmos reference
XNTAILC vbp bias_top vbp_c VSS sg13_hv_nmos w=2.5u l=2u ng=1 ; cascode at the diode's drain level, so vbp does not move the reference current
XNCASP vpc_c bias VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 ; one unit, 2.5 ua for the pmos cascode bias
XNCASPC vpc bias_top vpc_c VSS sg13_hv_nmos w=2.5u l=2u ng=1 ; cascode, as XNTAILC
XNCMT cm_tail bias VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 ; one unit, 2.5 ua bounds the controlled load current

* pmos bias
XPREF vbp vbp VDD VDD sg13_hv_pmos w=5u l=2u ng=5 ; five 1u/2u units at 0.5 ua each
XPCLS IBCLS vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=4 ; four units for 2 ua into the INS clamp replica
XPCLR IBCLR vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=4 ; four units for 2 ua into the INR clamp replica
XPCASN vnc_c vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=4 ; four units for 2 ua into the nmos cascode bias
XPCASNC vnc vpc vnc_c VDD sg13_hv_pmos w=4u l=1u ng=1 ; cascode, so the fold levels stay put when VDD moves
XPCMR cm_ref vbp VDD VDD sg13_hv_pmos w=5u l=2u ng=5 ; five units for the common-mode replica

* pmos cascode bias
XPVT stack_p vpc VDD VDD sg13_hv_pmos w=1u l=3.5u ; triode, leaves 0.37 to 0.49 v across the loads
XPVC vpc vpc stack_p VDD sg13_hv_pmos w=2.2u l=1u ; load cascode replica at a ninth of its width

* nmos cascode bias
XNVT stack_n vnc VSS VSS sg13_hv_nmos w=1u l=6u ; triode, puts the fold nodes at 0.30 to 0.38 v
XNVC vnc vnc stack_n VSS sg13_hv_nmos w=2.7u l=1.5u ; fold cascode replica at a ninth of its width

* input pair
XPTAIL tail_c vbp VDD VDD sg13_hv_pmos w=72u l=2u ng=72 ; 72 units for the 36 ua tail, vdsat near 0.2 v
XPTC tail vpc tail_c VDD sg13_hv_pmos w=40u l=1u ng=8 ; cascode on the tail, so a VDD step moves the tail current by far less than the pair's mismatch can split
XPINS fold_s INS tail tail sg13_hv_pmos w=160u l=0.5u ng=16 ; twice the single-ended pair at the same tail, the gm/id that lifts the loop over 20 mhz on 2.4 pf at ff_hot; about 190 ff at INS
XPINR fold_r INR tail tail sg13_hv_pmos w=160u l=0.5u ng=16 ; matched to the INS side

* fold sinks
XNSS fold_s bias VSS VSS sg13_hv_nmos w=30u l=2u ng=12 ; 12 units for 30 ua, 60 um2 holds their flicker near 6 uv at the input
XNSR fold_r bias VSS VSS sg13_hv_nmos w=30u l=2u ng=12 ; matched sink on the INR side

* fold cascodes
XNCS OUTS vnc fold_s VSS sg13_hv_nmos w=30u l=1.5u ng=6 ; gm ro near 150 for the gain, small enough to keep the fold pole high
XNCR OUTR vnc fold_r VSS sg13_hv_nmos w=30u l=1.5u ng=6 ; matched INR side cascode

* pmos loads
* each load is a fixed part on vbp and a controlled part on cmfb. The controlled part can reach at
* most seven times the 2.5 ua common-mode tail, so a load never passes its 30 ua fold sink and an
* overload on one input cannot lift the other output
XPLS source_s vbp VDD VDD sg13_hv_pmos w=9u l=2u ng=9 ; 9 units, 4.5 ua fixed against the 11 ua the load needs in the dark, so the controlled part keeps room for half of 10 ua of light
XPLR source_r vbp VDD VDD sg13_hv_pmos w=9u l=2u ng=9 ; matched INR side
XPMS source_s cmfb VDD VDD sg13_hv_pmos w=7u l=1u ng=7 ; seven times the controlled diode, 0 to 17.5 ua, since light on one input needs half its current on both loads. l=1 keeps the cmfb pole far above the common-mode crossing
XPMR source_r cmfb VDD VDD sg13_hv_pmos w=7u l=1u ng=7 ; matched INR side
XPCS OUTS vpc source_s VDD sg13_hv_pmos w=20u l=1u ng=4 ; vdsat near 0.2 v for swing up to 2.5 v
XPCR OUTR vpc source_r VDD sg13_hv_pmos w=20u l=1u ng=4 ; matched INR side

* input common-mode loop
* the tail sits one vsg above the inputs' common mode. A replica at the pair's current density
* with its gate on VREF gives the level that the tail takes for a common mode at VREF
XPREP VSS VREF cm_ref cm_ref sg13_hv_pmos w=22u l=0.5u ng=2 ; two pair fingers 10% wider, the pair's current density at the replica's 2.5 ua
XNCMA cm_spare tail cm_tail VSS sg13_hv_nmos w=4u l=2u ng=1 ; weak inversion, the loop stays well under the differential one
XNCMB cmfb cm_ref cm_tail VSS sg13_hv_nmos w=4u l=2u ng=1 ; matched to XNCMA
XPCMD cmfb cmfb VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ; controlled diode, one unit of the controlled loads
XPCMS cm_spare cm_spare VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ; keeps the pair's drains alike

.ends
