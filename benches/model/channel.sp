CRAIL model bench, the transistor channel at 1 uA on 0.6 pF and at 10 uA on 2.4 pF
.include benches/channel.spi
.include benches/fixture.spi
.include benches/nodeset.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 1 uA of photocurrent and 300 pA of dark current, then 10 uA alone
Iapd apd 0 1.0003u

.param wide=0
Vrst rst_pin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 {wide ? 0 : vdd}
Vb2 b2_pin 0 0
Vb3 b3_pin 0 {wide ? vdd : 0}
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(in) v(rst)
tran 1n 2.6u 0 2n
wrdata model_channel_slow.dat v(col) v(in) v(rst)
destroy all

alterparam wide = 1
reset
alter iapd dc = 10u
tran 0.14n 1.62u 0 0.14n
wrdata model_channel_fast.dat v(col) v(in) v(rst)
.endc
.end
