.subckt crail_ota INM VREF OUT IBIAS IBBUF IBCL EN VDD VSS

* standby
* with EN low the pin current goes to the clamp replica, and every bias gate sits on its rail
XENP en_n EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
XENN en_n EN VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
XPASS IBIAS EN bias VSS sg13_hv_nmos w=2u l=0.6u ; about 10 mV in series with the pin, outside the mirror
XSTEER IBIAS en_n IBCL VSS sg13_hv_nmos w=2u l=0.6u ; pin current into the clamp replica in standby
XOFFB bias en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; nmos mirror gates to VSS
XOFFNC vnc en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; fold cascode gates to VSS
XOFFP vbp EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; pmos mirror gates to VDD
XOFFPC vpc EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; load cascode gates to VDD
XOFFM mirror EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; load mirror gates to VDD
XOFFO OUT en_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; holds OUT low, under 1 fF on OUT

* nmos bias from ibias
XNREF bias bias VSS VSS sg13_hv_nmos w=5u l=2u ng=2 ; two 2.5u/2u units at 2.5 ua, the finger of every nmos mirror
XNBUF IBBUF bias VSS VSS sg13_hv_nmos w=2.35u l=2u ng=1 ; one unit trimmed 6% for the 1.7 v of extra drain it sees, 2.5 ua for the buffer
XNTAIL vbp bias VSS VSS sg13_hv_nmos w=2.35u l=2u ng=1 ; one unit trimmed 6% for its high drain, 2.35 ua for the pmos reference
XNCASP vpc bias VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 ; one unit, 2.5 ua for the pmos cascode bias

* pmos bias
XPREF vbp vbp VDD VDD sg13_hv_pmos w=5u l=2u ng=5 ; five 1u/2u units at 0.5 ua each
XPCL IBCL vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=4 ; four units for 2 ua into the clamp replica
XPCASN vnc vbp VDD VDD sg13_hv_pmos w=4u l=2u ng=4 ; four units for 2 ua into the nmos cascode bias

* pmos cascode bias
XPVT stack_p vpc VDD VDD sg13_hv_pmos w=1u l=3.5u ; triode, leaves 0.37 to 0.49 v across the load mirror
XPVC vpc vpc stack_p VDD sg13_hv_pmos w=2.2u l=1u ; load cascode replica at a ninth of its width

* nmos cascode bias
XNVT stack_n vnc VSS VSS sg13_hv_nmos w=1u l=6u ; triode, puts the fold nodes at 0.30 to 0.38 v
XNVC vnc vnc stack_n VSS sg13_hv_nmos w=2.7u l=1.5u ; fold cascode replica at a ninth of its width

* input pair
XPTAIL tail vbp VDD VDD sg13_hv_pmos w=72u l=2u ng=72 ; 72 units for the 36 ua tail, vdsat near 0.2 v
XPINR fold_ref VREF tail tail sg13_hv_pmos w=80u l=0.5u ng=8 ; 40 um2 for flicker, short l for gm/id, about 95 ff at INM
XPINM fold_out INM tail tail sg13_hv_pmos w=80u l=0.5u ng=8 ; matched to the VREF side

* fold sinks
XNSR fold_ref bias VSS VSS sg13_hv_nmos w=30u l=2u ng=12 ; 12 units for 30 ua, 60 um2 holds their flicker near 6 uv at the input
XNSO fold_out bias VSS VSS sg13_hv_nmos w=30u l=2u ng=12 ; matched sink on the output side

* fold cascodes
XNCR mirror vnc fold_ref VSS sg13_hv_nmos w=30u l=1.5u ng=6 ; gm ro near 150 for the gain, small enough to keep the fold pole high
XNCO OUT vnc fold_out VSS sg13_hv_nmos w=30u l=1.5u ng=6 ; matched output cascode

* cascoded pmos mirror load
XPLR source_ref mirror VDD VDD sg13_hv_pmos w=30u l=1u ng=6 ; vdsat near 0.18 v, l=1 keeps the mirror pole above 100 mhz
XPLO source_out mirror VDD VDD sg13_hv_pmos w=30u l=1u ng=6 ; matched output load
XPCR mirror vpc source_ref VDD sg13_hv_pmos w=20u l=1u ng=4 ; vdsat near 0.2 v for swing up to 2.5 v
XPCO OUT vpc source_out VDD sg13_hv_pmos w=20u l=1u ng=4 ; matched output cascode

.ends
