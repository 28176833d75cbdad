CRAIL differential channel start-up, supply ramp with RST high and the outputs started at either rail
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi

* supply ramp
* the supply reaches {vdd} at 2 us and the bias current ramps with it. The dc values are the settled
* operating point, the transient starts from the ramp's zero
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Ibias vdd ibias dc 5u pwl(0 0 2u 5u)

Iapds apds 0 0.3n
Iapdr apdr 0 0.3n
Vrst rst_pin 0 dc {vdd} pwl(0 0 2u {vdd})
Vb0 b0_pin 0 dc {vdd} pwl(0 0 2u {vdd})
Vb1 b1_pin 0 0
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 dc {vdd} pwl(0 0 2u {vdd})

* start at a rail
* both outputs and both columns are held at VSS (rail 0) or at the ramping VDD (rail 1) and released
* at 1.5 us, before the ramp ends
.param rail=0
Erail start 0 vdd 0 {rail}
Vhold hold 0 dc 0 pwl(0 1 1.5u 1 1.51u 0)
Souts xchannel.outs start hold 0 start_switch
Soutr xchannel.outr start hold 0 start_switch
Scolp colp start hold 0 start_switch
Scoln coln start hold 0 start_switch
.model start_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13

.control
set num_threads=1
save v(xchannel.outs) v(xchannel.outr) v(colp) v(coln) v(vdd)

* settled level
op
set settled_outs = $&v(xchannel.outs)
set settled_outr = $&v(xchannel.outr)
set settled_colp = $&v(colp)
set settled_coln = $&v(coln)
echo "settled_outs_v = $settled_outs"
echo "settled_outr_v = $settled_outr"
echo "settled_colp_v = $settled_colp"
echo "settled_coln_v = $settled_coln"

* from VSS
tran 2n 7u 0 5n
meas tran low_outs find v(xchannel.outs) at=7u
meas tran low_outr find v(xchannel.outr) at=7u
meas tran low_colp find v(colp) at=7u
meas tran low_coln find v(coln) at=7u
meas tran low_start find v(xchannel.outs) at=1.4u
let error_outs = abs(low_outs - $settled_outs)
let error_outr = abs(low_outr - $settled_outr)
let error_colp = abs(low_colp - $settled_colp)
let error_coln = abs(low_coln - $settled_coln)
compose errors values $&error_outs $&error_outr $&error_colp $&error_coln
let low_error = 1e3 * vecmax(errors)
echo "start_low_outs_v = $&low_start"
echo "settle_error_low_mv = $&low_error"
set low_error = $&low_error

* from VDD
alterparam rail = 1
reset
tran 2n 7u 0 5n
meas tran high_outs find v(xchannel.outs) at=7u
meas tran high_outr find v(xchannel.outr) at=7u
meas tran high_colp find v(colp) at=7u
meas tran high_coln find v(coln) at=7u
meas tran high_start find v(xchannel.outs) at=1.4u
let error_outs = abs(high_outs - $settled_outs)
let error_outr = abs(high_outr - $settled_outr)
let error_colp = abs(high_colp - $settled_colp)
let error_coln = abs(high_coln - $settled_coln)
compose errors values $&error_outs $&error_outr $&error_colp $&error_coln
let high_error = 1e3 * vecmax(errors)
echo "start_high_outs_v = $&high_start"
echo "settle_error_high_mv = $&high_error"

compose both values $low_error $&high_error
let settle_error = vecmax(both)
echo "settle_error_mv = $&settle_error"
.endc
.end
