CRAIL differential channel rejection of 10 mV steps on VREF and VDD, against the single-ended channel on 0.3 pF
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/diff/fixture.spi
Vdd vdd_source 0 pwl(0 {vdd} 3u {vdd} 3.01u {vdd + 0.01})
Rdd vdd_source vdd 1
Ibias vdd ibias 5u

* no light and no dark current, so that the outputs hold still between the steps
Iapds apds 0 0
Iapdr apdr 0 0

* the single-ended channel beside it, on the same supply, reference and pins
Rapd in apd 1k
Capd apd 0 1p
Ccol col 0 2p
Ibias_single vdd ibias_single 5u
Xsingle in col vref ibias_single rst b0 b1 b2 b3 testen vtest en vdd 0 crail_channel

* 0.3 pF, VREF steps up by 10 mV at 1 us and VDD at 3 us. The first level is taken 0.6 us after
* release, because the slow tail of the release would read as a supply response
Vrst rst_pin 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vb0 b0_pin 0 {vdd}
Vb1 b1_pin 0 0
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}

.control
set num_threads=1
alterparam vref_step = 0.01
reset
save v(xchannel.outs) v(xchannel.outr) v(xsingle.ctia)
tran 5n 5u 0 5n
let pair = v(xchannel.outs) - v(xchannel.outr)
let single = v(xsingle.ctia)
meas tran pair_start avg pair from=0.8u to=0.95u
meas tran pair_vref avg pair from=2.8u to=2.95u
meas tran pair_vdd avg pair from=4.8u to=4.95u
meas tran single_start avg single from=0.8u to=0.95u
meas tran single_vref avg single from=2.8u to=2.95u
meas tran single_vdd avg single from=4.8u to=4.95u
let vref_pair_mv = (pair_vref - pair_start) * 1e3
let vref_single_mv = (single_vref - single_start) * 1e3
let vdd_pair_mv = (pair_vdd - pair_vref) * 1e3
let vdd_single_mv = (single_vdd - single_vref) * 1e3
let vref_rejection_pct = abs(vref_pair_mv / vref_single_mv) * 100
let vdd_rejection_pct = abs(vdd_pair_mv / vdd_single_mv) * 100
echo "vref_pair_mv = $&vref_pair_mv"
echo "vref_single_mv = $&vref_single_mv"
echo "vdd_pair_mv = $&vdd_pair_mv"
echo "vdd_single_mv = $&vdd_single_mv"
echo "vref_rejection_pct = $&vref_rejection_pct"
echo "vdd_rejection_pct = $&vdd_rejection_pct"
.endc
.end
