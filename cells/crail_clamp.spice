.subckt crail_clamp IN IBCL EN VDD VSS

* follower and replica
xclamp VDD IBCL IN VSS sg13_hv_nmos w=16u l=2u ng=2 ; long l against dibl with the drain at vdd
xreplica IBCL IBCL lift VSS sg13_hv_nmos w=16u l=2u ng=2 ; copy of the clamp, ic 1.9 at ss_cold and 2 uA

* onset lift
* keep this on rppd, because rhigh drifts the onset by about 80 mV over temperature and corner.
xlift lift VSS VSS rppd w=0.5u l=24u b=9 ; 125 kohm, 0.25 V at 2 uA

* gate bypass
xbypass IBCL VSS cap_cmim w=30u l=30u ; 1.4 pF holds the cgs kick near 10 mV

.ends
