CRAIL standby, clamp under dark current and overload, column leakage, and the first frames after EN rises
* with RST and every range bit low the bank plates float, so a 1 Tohm shunt on every node gives them
* a defined level. It leaks 3.6 pA at most, against the 1 nA of the column figure
.option rshunt=1e12
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* standby with 300 pA of dark current, 20 uA for 5 us from 10 us, then 1 uA once EN rises at 20 us
Iapd apd 0 pwl(0 300p 10u 300p 10.01u 20.0003u 15.01u 20.0003u 15.02u 300p 20u 300p 20.01u 1.0003u)

* the level shifters hold every pin low while the core supply is absent. EN rises 5 us before the
* first release on 0.6 pF, and a second frame follows as the reference
Ven en_pin 0 pwl(0 0 20u 0 20.01u {vdd})
Vrst rst_pin 0 pwl(0 0 24u 0 24.01u {vdd} 25u {vdd} 25.01u 0 26.4u 0 26.41u {vdd} 27.4u {vdd} 27.41u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 pwl(0 0 24.05u 0 24.06u {vdd})
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0

* the column forced through 1 kohm in the standby operating point, for the column leakage, and
* let go before the transient
Vcol_force col_force 0 0.8
Rcol_force col_force col 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* column leakage at both rails and at each end of the swing, one operating point each
op
let supply = v(vdd)
set supply = "$&supply"
set leakages = ( )
foreach level 0 0.8 2.3 $supply
  alter vcol_force dc = $level
  op
  let leak_na = i(vcol_force) * 1e9
  echo "column leakage at $level V: $&leak_na nA"
  set leakages = ( $leakages $&leak_na )
end
let worst = 0
foreach leak $leakages
  let magnitude = abs($leak)
  if magnitude > worst
    let worst = magnitude
  end
end
echo "standby_col_leakage_na = $&worst"
alter rcol_force = 1e15

save v(col) v(in) v(rst) v(en) v(vdd) i(vdd) v(vref)
tran 1n 28.6u 0 2n
let power = -v(vdd) * i(vdd)
meas tran standby_power avg power from=5u to=10u
meas tran dark_low min v(in) from=5u to=10u
meas tran overload_low min v(in) from=10u to=20u
meas tran reference find v(vref) at=9u
let standby_power_uw = standby_power * 1e6
let dark_v = reference - dark_low
let overload_v = reference - overload_low
let excursion = dark_v
if overload_v > excursion
  let excursion = overload_v
end
echo "standby_power_uw = $&standby_power_uw"
echo "standby_dark_excursion_v = $&dark_v"
echo "standby_overload_excursion_v = $&overload_v"
echo "standby_excursion_v = $&excursion"
wrdata standby.dat v(col) v(in) v(rst) v(en)
.endc
.end
