.subckt crail_bank IN OUT RST B0 B1 B2 B3 VDD VSS

* 9.88 um units of 146 fF, which come to 150 fF with the model's perimeter term and the
* extracted wiring

* c0, two 150 fF units for 0.3 pF
xc0_1 x0 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc0_2 x0 OUT cap_cmim w=9.88u l=9.88u mm_ok=1

* c1, four 150 fF units for 0.6 pF
xc1_1 x1 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc1_2 x1 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc1_3 x1 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc1_4 x1 OUT cap_cmim w=9.88u l=9.88u mm_ok=1

* c2, eight 150 fF units for 1.2 pF
xc2_1 x2 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc2_2 x2 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc2_3 x2 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc2_4 x2 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc2_5 x2 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc2_6 x2 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc2_7 x2 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc2_8 x2 OUT cap_cmim w=9.88u l=9.88u mm_ok=1

* c3, sixteen 150 fF units for 2.4 pF
xc3_1 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_2 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_3 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_4 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_5 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_6 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_7 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_8 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_9 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_10 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_11 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_12 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_13 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_14 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_15 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1
xc3_16 x3 OUT cap_cmim w=9.88u l=9.88u mm_ok=1

* range switches
* the drain goes on IN because the inner diffusion of two fingers has the smaller junction.
xrange0 IN B0 x0 VSS sg13_hv_nmos w=1u l=0.6u ng=1 ; 3.2 kohm at ff_hot, about 1 ns on c0
xrange1 IN B1 x1 VSS sg13_hv_nmos w=2u l=0.6u ng=1 ; 1.5 kohm at ff_hot, about 1 ns on c1
xrange2 IN B2 x2 VSS sg13_hv_nmos w=4u l=0.6u ng=2 ; 770 ohm at ff_hot, about 1 ns on c2
xrange3 IN B3 x3 VSS sg13_hv_nmos w=8u l=0.6u ng=2 ; 380 ohm at ff_hot, about 1 ns on c3

* reset switch
xreset IN RST OUT VSS sg13_hv_nmos w=1u l=0.6u ; small for a low pedestal, the ota sets the reset time

* plate reset while rst and not b
* an unselected plate is shorted to its own bottom plate, not to VREF, so that reset after a full
* swing moves no charge onto OUT and IN.
xinvp rst_n RST VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xinvn rst_n RST VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load

xnorp0a nor0 rst_n VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xnorp0b plate0 B0 nor0 VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xnorn0a plate0 rst_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xnorn0b plate0 B0 VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xplate0 x0 plate0 OUT VSS sg13_hv_nmos w=1u l=0.6u ; 3 kohm once OUT is back near VREF, well inside the 1 us reset

xnorp1a nor1 rst_n VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xnorp1b plate1 B1 nor1 VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xnorn1a plate1 rst_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xnorn1b plate1 B1 VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xplate1 x1 plate1 OUT VSS sg13_hv_nmos w=1u l=0.6u ; 3 kohm once OUT is back near VREF, well inside the 1 us reset

xnorp2a nor2 rst_n VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xnorp2b plate2 B2 nor2 VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xnorn2a plate2 rst_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xnorn2b plate2 B2 VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xplate2 x2 plate2 OUT VSS sg13_hv_nmos w=1u l=0.6u ; 3 kohm once OUT is back near VREF, well inside the 1 us reset

xnorp3a nor3 rst_n VDD VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xnorp3b plate3 B3 nor3 VDD sg13_hv_pmos w=2u l=0.5u ; rated length, light load
xnorn3a plate3 rst_n VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xnorn3b plate3 B3 VSS VSS sg13_hv_nmos w=1u l=0.6u ; rated length, light load
xplate3 x3 plate3 OUT VSS sg13_hv_nmos w=1u l=0.6u ; 3 kohm once OUT is back near VREF, well inside the 1 us reset

.ends
