* 2.4 pF range, current on INS set by the bench, INR dark
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* no dark current, it would read as a slope error at 20 nA
Iapds apds 0 1u
Iapdr apdr 0 0

* the operating point is the settled reset, so a short reset keeps the fine steps of each record
* on its ramp
Vrst rst_pin 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 0
Vb2 b2_pin 0 0
Vb3 b3_pin 0 {vdd}
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}
