CRAIL linear range of each feedback capacitor, ramps from 0.42 V/us to 25 times as steep
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi
.include benches/nodeset.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* the reference current ramps every range as 1 uA ramps 2.4 pF, with no dark current
.param range=3 times=1
Iapd apd 0 {1u * pow(2, range) / 8 * times}

Vrst rst_pin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vb0 b0_pin 0 {range == 0 ? vdd : 0}
Vb1 b1_pin 0 {range == 1 ? vdd : 0}
Vb2 b2_pin 0 {range == 2 ? vdd : 0}
Vb3 b3_pin 0 {range == 3 ? vdd : 0}
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(in) v(rst)
foreach times 1 5 10 12 15 20 25
  alterparam times = $times
  reset
  let swing = 4.2e-6 / $times
  let stop = 1.2e-6 + swing
  let largest = swing / 3000
  tran $&largest $&stop 0 $&largest
  wrdata ranges_{$times}.dat v(col) v(in) v(rst)
  destroy all
end
.endc
.end
