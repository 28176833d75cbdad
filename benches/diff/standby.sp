CRAIL differential channel standby, clamps under dark current and overload, column leakage
* with RST and every range bit low the bank plates float, so a 1 Tohm shunt on every node gives them
* a defined level. It leaks 3.6 pA at most, against the 1 nA of the column figure
.option rshunt=1e12
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 300 pA of dark current on both inputs, 20 uA for 5 us on INS from 10 us and on INR from 16 us
Iapds apds 0 pwl(0 300p 10u 300p 10.01u 20.0003u 15.01u 20.0003u 15.02u 300p)
Iapdr apdr 0 pwl(0 300p 16u 300p 16.01u 20.0003u 21.01u 20.0003u 21.02u 300p)

* the level shifters hold every pin low while the core supply is absent
Ven en_pin 0 0
Vrst rst_pin 0 0
Vb0 b0_pin 0 0
Vb1 b1_pin 0 0
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0

* each column forced through 1 kohm in the standby operating point, for the column leakage, and
* let go before the transient
.param column_level=0.8
Vcolp_force colp_force 0 {column_level}
Rcolp_force colp_force colp 1k
Vcoln_force coln_force 0 {column_level}
Rcoln_force coln_force coln 1k

.control
set num_threads=1

* column leakage at both rails and at each end of the swing, one operating point each
op
let supply = v(vdd)
set supply = "$&supply"
set leakages = ( )
foreach level 0 0.8 2.3 $supply
  alter vcolp_force dc = $level
  alter vcoln_force dc = $level
  op
  let leak_p = i(vcolp_force) * 1e9
  let leak_n = i(vcoln_force) * 1e9
  echo "column leakage at $level V: COLP $&leak_p nA, COLN $&leak_n nA"
  set leakages = ( $leakages $&leak_p $&leak_n )
end
let worst = 0
foreach leak $leakages
  let magnitude = abs($leak)
  if magnitude > worst
    let worst = magnitude
  end
end
echo "standby_col_leakage_na = $&worst"
alter rcolp_force = 1e15
alter rcoln_force = 1e15

save v(ins) v(inr) v(vdd) i(vdd) v(vref)
tran 10n 23u 0 10n
let power = -v(vdd) * i(vdd)
meas tran standby_power avg power from=5u to=10u
meas tran dark_low_s min v(ins) from=5u to=10u
meas tran dark_low_r min v(inr) from=5u to=10u
meas tran overload_low_s min v(ins) from=10u to=23u
meas tran overload_low_r min v(inr) from=10u to=23u
meas tran reference find v(vref) at=9u
let standby_power_uw = standby_power * 1e6
let dark_v = reference - min(dark_low_s, dark_low_r)
let overload_v = reference - min(overload_low_s, overload_low_r)
let excursion = max(dark_v, overload_v)
echo "standby_power_uw = $&standby_power_uw"
echo "standby_dark_excursion_v = $&dark_v"
echo "standby_overload_excursion_v = $&overload_v"
echo "standby_excursion_v = $&excursion"
.endc
.end
