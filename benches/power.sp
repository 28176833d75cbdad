CRAIL supply power, supply ramp, reset and one integration of 1 uA on 0.6 pF
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi

* the bias current comes from the supply, and ramps with it
Vdd vdd 0 pwl(0 0 2u {vdd})
Ibias vdd ibias pwl(0 0 2u 5u)

Iapd apd 0 1.0003u
Vrst rst_pin 0 pwl(0 0 2u {vdd} 4u {vdd} 4.01u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 pwl(0 0 2u {vdd})
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 pwl(0 0 2u {vdd})

.control
set num_threads=1
save v(col) v(vdd) i(vdd) v(xchannel.ctia)
tran 1n 5.2u 0 2n
let power = -v(vdd) * i(vdd)
meas tran mean_power avg power from=3u to=4.9u
meas tran reset_level find v(xchannel.ctia) at=3.9u
meas tran end_level find v(col) at=4.9u
let supply_uw = mean_power * 1e6
echo "supply_uw = $&supply_uw"
echo "startup_ctia_v = $&reset_level"
echo "integrated_col_v = $&end_level"
.endc
.end
