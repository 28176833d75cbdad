* 2.4 pF range, current set by the bench
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* no dark current, it would read as a slope error at 20 nA
Iapd apd 0 1u

Vrst rst_pin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 0
Vb2 b2_pin 0 0
Vb3 b3_pin 0 {vdd}
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}
