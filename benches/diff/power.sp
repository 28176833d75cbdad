CRAIL differential channel supply power, supply ramp, reset and one integration of 1 uA on 0.6 pF
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi

* the bias current comes from the supply, and ramps with it
Vdd vdd 0 pwl(0 0 2u {vdd})
Ibias vdd ibias pwl(0 0 2u 5u)

Iapds apds 0 1.0003u
Iapdr apdr 0 0.3n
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
save v(colp) v(coln) v(vdd) i(vdd)
tran 1n 5.2u 0 2n
let power = -v(vdd) * i(vdd)
meas tran mean_power avg power from=3u to=4.9u
meas tran end_level find v(colp) at=4.9u
let supply_uw = mean_power * 1e6
echo "supply_uw = $&supply_uw"
echo "integrated_colp_v = $&end_level"
.endc
.end
