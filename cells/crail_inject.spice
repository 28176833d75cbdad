.subckt crail_inject IN VTEST TESTEN VDD VSS

* test unit
xtest IN T cap_cmim w=10u l=10u mm_ok=1 ; same unit as the bank, 0.3 pC at 2 V

* enable inverter
xinvp testen_n TESTEN VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xinvn testen_n TESTEN VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load

* tester gate
xgaten T TESTEN VTEST VSS sg13_hv_nmos w=2u l=0.6u ; carries the low end of vtest
xgatep T testen_n VTEST VDD sg13_hv_pmos w=4u l=0.5u ; carries vtest near 2 V, gate under 3.3 kohm at ss_cold

* plate ground
xground T testen_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; only holds t while the test is off

.ends
