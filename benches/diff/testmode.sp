CRAIL differential channel test mode, test-charge steps on INS and integration through 10 Mohm on each range
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

.param range=0 reference=0
Vb0 b0_pin 0 {range == 0 ? vdd : 0}
Vb1 b1_pin 0 {range == 1 ? vdd : 0}
Vb2 b2_pin 0 {range == 2 ? vdd : 0}
Vb3 b3_pin 0 {range == 3 ? vdd : 0}
* the operating point is the settled reset, so 0.2 us of it is enough
Vrst rst_pin 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)

* step runs: the tester pin falls from 2.0 V after release
Vtesten testen_pin 0 {reference == 1 ? 0 : vdd}
Vvtest vtest_pin 0 pwl(0 {reference == 1 ? 0 : 2.0} 0.8u {reference == 1 ? 0 : 2.0} 0.81u 0)
Ven en_pin 0 {vdd}

* integration runs: about 1 uA through 10 Mohm into INS, cut off in the step runs
Vsource source 0 -9.2
Rsource apds source {reference == 1 ? 10meg : 1e15}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(colp) v(coln) v(vref) v(rst) v(vtest) v(apds)
foreach range 0 1 2 3
  alterparam range = $range
  alterparam reference = 0
  reset
  tran 5n 2.0u 0 5n
  let pair = v(vref) + v(colp) - v(coln)
  wrdata testmode_step_b{$range}.dat pair v(rst) v(vtest)
  destroy all
  alterparam reference = 1
  reset
  let stop = 0.25u + 0.6u * 2^$range
  tran 5n $&stop 0 5n
  let pair = v(vref) + v(colp) - v(coln)
  wrdata testmode_ramp_b{$range}.dat pair v(rst) v(apds)
  destroy all
end
.endc
.end
