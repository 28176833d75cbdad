Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 1 uA with 300 pA of dark current, the overload ends as reset starts
Iapd apd 0 pwl(0 1.0003u 5.2u 1.0003u 5.21u 20.0003u 10.2u 20.0003u 10.21u 1.0003u)
Vrst rst_pin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 10.2u 0 10.21u {vdd} 11.2u {vdd} 11.21u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 0
Vb2 b2_pin 0 0
Vb3 b3_pin 0 {vdd}
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(in) v(vref) v(rst) v(vdd)
tran 10n 15.6u 0 10n
wrdata overload.dat v(col) v(in) v(vref) v(rst) v(vdd)
.endc
