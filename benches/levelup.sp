CRAIL level shifter, pin supply first, 20 MHz clock, both static states, core supply lost while high
xshift in out vddd vdd 0 crail_levelup

* pin load
Rpin out pin 1k
Cpin pin 0 400f

* pin supply first, core supply lost at 23 us
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u 0 11u {vddd} 23u {vddd} 24u 0)

* sequencer output with 1 ns edges
* four clock periods, 5 us high and 5 us low, then high until the core supply goes
Vclock clock 0 pwl(0 0 12u 0
+ 12.001u {vddd} 12.025u {vddd} 12.026u 0 12.050u 0
+ 12.051u {vddd} 12.075u {vddd} 12.076u 0 12.100u 0
+ 12.101u {vddd} 12.125u {vddd} 12.126u 0 12.150u 0
+ 12.151u {vddd} 12.175u {vddd} 12.176u 0 12.200u 0
+ 12.201u {vddd} 17.200u {vddd} 17.201u 0 22.200u 0
+ 22.201u {vddd} 23u {vddd} 24u 0)
Rclock clock in 1k

.control
set num_threads=1
save v(in) v(out) v(pin) v(vdd) v(vddd) i(vdd) i(vddd)
tran 0.1n 34u 0 1n

* start and loss of the core supply
meas tran out_start find v(out) at=10u
meas tran out_peak max v(pin) from=10u to=12u
meas tran out_dropout find v(out) at=34u

* edges of the third clock period
meas tran vdd_level find v(vdd) at=12u
meas tran vddd_level find v(vddd) at=12u
let pin_half = vdd_level / 2
let in_half = vddd_level / 2
meas tran rise_delay trig v(in) val=$&in_half rise=3 td=11.5u targ v(pin) val=$&pin_half rise=3 td=11.5u
meas tran fall_delay trig v(in) val=$&in_half fall=3 td=11.5u targ v(pin) val=$&pin_half fall=3 td=11.5u
meas tran in_high trig v(in) val=$&in_half rise=3 td=11.5u targ v(in) val=$&in_half fall=3 td=11.5u
meas tran pin_high trig v(pin) val=$&pin_half rise=3 td=11.5u targ v(pin) val=$&pin_half fall=3 td=11.5u

* static supply current
* read it over the last 1 us of each state, because the start stack's long gate takes some
* microseconds to settle after an edge.
meas tran pin_supply_high avg i(vdd) from=16.2u to=17.2u
meas tran core_supply_high avg i(vddd) from=16.2u to=17.2u
meas tran pin_supply_low avg i(vdd) from=21.2u to=22.2u
meas tran core_supply_low avg i(vddd) from=21.2u to=22.2u

* a failed measure leaves its name undefined, so the line that uses it stops the run with an error
let delay_rise_ns = rise_delay * 1e9
let delay_fall_ns = fall_delay * 1e9
let duty_distortion_pct = (pin_high - in_high) / 50n * 100
let startup_out_v = out_start
let startup_peak_v = out_peak
let dropout_out_v = out_dropout
let static_high_na = -(pin_supply_high + core_supply_high) * 1e9
let static_low_na = -(pin_supply_low + core_supply_low) * 1e9
let static_current_na = static_high_na
if static_low_na > static_high_na
  let static_current_na = static_low_na
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "duty_distortion_pct = $&duty_distortion_pct"
echo "startup_out_v = $&startup_out_v"
echo "startup_peak_v = $&startup_peak_v"
echo "dropout_out_v = $&dropout_out_v"
echo "static_current_na = $&static_current_na"
.endc
.end
