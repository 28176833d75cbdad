CRAIL differential channel, 5 nA of dark current on both inputs for 100 us on 0.6 pF
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

Iapds apds 0 5n
Iapdr apdr 0 5n

Vrst rst_pin 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 {vdd}
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}

.control
set num_threads=1
save v(colp) v(coln) v(xchannel.outs) v(xchannel.outr)
tran 100n 101.2u 0 100n
meas tran colp_start find v(colp) at=1.2u
meas tran coln_start find v(coln) at=1.2u
meas tran colp_end find v(colp) at=101.2u
meas tran coln_end find v(coln) at=101.2u
meas tran outs_start find v(xchannel.outs) at=1.2u
meas tran outr_start find v(xchannel.outr) at=1.2u
meas tran outs_end find v(xchannel.outs) at=101.2u
meas tran outr_end find v(xchannel.outr) at=101.2u
let ramp_p = colp_end - colp_start
let ramp_n = coln_end - coln_start
let smaller = ramp_p
if ramp_n < smaller
  let smaller = ramp_n
end
let difference_mv = (ramp_p - ramp_n) * 1e3
let difference_pct = abs(ramp_p - ramp_n) / smaller * 100
let out_difference_mv = ((outs_end - outs_start) - (outr_end - outr_start)) * 1e3
let ramp_mv = smaller * 1e3
echo "dark_ramp_mv = $&ramp_mv"
echo "dark_difference_mv = $&difference_mv"
echo "dark_out_difference_mv = $&out_difference_mv"
echo "difference_pct = $&difference_pct"
.endc
.end
