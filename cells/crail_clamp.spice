.subckt crail_clamp IN IBCL EN VDD VSS

* follower and replica
xclamp VDD IBCL IN VSS sg13_hv_nmos w=16u l=2u ng=2 ; long l against dibl with the drain at vdd
xreplica IBCL IBCL lift VSS sg13_hv_nmos w=16u l=2u ng=2 ; copy of the clamp, ic 1.9 at ss_cold and 2 uA

* onset lift
* keep this on rppd, because rhigh drifts the onset by about 80 mV over temperature and corner.
xlift lift VSS VSS rppd w=0.5u l=24u b=9 ; 125 kohm, 0.25 V at 2 uA

* standby twin
* with EN low the ota steers the whole 5 uA pin current into IBCL. The twin takes 3 uA of it at the
* replica's current density and lift, so the replica keeps 2 uA and the onset does not move
xinv_p en_n EN VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xinv_n en_n EN VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xtwin_switch IBCL en_n twin VSS sg13_hv_nmos w=4u l=0.6u ; in the drain, where its drop leaves the twin's share alone
xtwin twin IBCL twin_lift VSS sg13_hv_nmos w=24u l=2u ng=3 ; one and a half replicas, same 8 um fingers
xtwin_lift1 twin_lift twin_mid1 VSS rppd w=0.5u l=24u b=9 ; three strings of two lift units give two thirds of the lift
xtwin_lift2 twin_mid1 VSS VSS rppd w=0.5u l=24u b=9 ; second unit of the first string
xtwin_lift3 twin_lift twin_mid2 VSS rppd w=0.5u l=24u b=9 ; second string
xtwin_lift4 twin_mid2 VSS VSS rppd w=0.5u l=24u b=9 ; second string
xtwin_lift5 twin_lift twin_mid3 VSS rppd w=0.5u l=24u b=9 ; third string
xtwin_lift6 twin_mid3 VSS VSS rppd w=0.5u l=24u b=9 ; third string

* gate bypass
xbypass IBCL VSS cap_cmim w=30u l=30u ; 1.4 pF holds the cgs kick near 10 mV

.ends
