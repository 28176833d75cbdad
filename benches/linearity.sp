CRAIL linearity, 20 nA to 10 uA on 2.4 pF
.include cells/crail_core.spice
.include cells/crail_channel.spice
.include benches/fixture.spi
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(in) v(rst)
* each current gets its own record length and largest step
foreach label 20n 200n 1u 3u 10u
  let amps = $label
  let swing = 2.4e-12 * 1.75 / amps
  let stop = 1.2e-6 + swing
  let largest = swing / 3000
  alter iapd dc = amps
  tran $&largest $&stop 0 $&largest
  wrdata linearity_{$label}.dat v(col) v(in) v(rst)
  destroy all
end
.endc
.end
