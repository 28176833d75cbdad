CRAIL whole drawn channel, 1 uA on 0.6 pF from reset to full swing
.include benches/fixture.spi
.include benches/channel/nodeset.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 1 uA of photocurrent and 300 pA of dark current
Iapd apd 0 1.0003u

Vrst rst_pin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 {vdd}
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(in) v(rst)
tran 1n 2.6u 0 2n
wrdata channel.dat v(col) v(in) v(rst)
.endc
.end
