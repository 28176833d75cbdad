CRAIL differential channel, 1 uA on 0.6 pF from reset to full swing
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 1 uA of photocurrent and 300 pA of dark current on INS, dark current alone on INR
Iapds apds 0 1.0003u
Iapdr apdr 0 0.3n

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
save v(colp) v(coln) v(vref) v(ins) v(inr) v(rst) v(xchannel.outs) v(xchannel.outr)
tran 1n 2.2u 0 2n
let pair = v(vref) + v(colp) - v(coln)
wrdata gain.dat pair v(colp) v(coln) v(ins) v(inr) v(rst) v(xchannel.outs) v(xchannel.outr)
.endc
.end
