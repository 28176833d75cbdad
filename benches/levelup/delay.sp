CRAIL level shifter alone, output with the core supply absent and rising, then delay on a 20 MHz clock into the pin load
xshift in out vddd vdd 0 crail_levelup

* pin load
Rpin out pin 1k
Cpin pin 0 400f

* pin supply first, core supply from 3 us
Vdd vdd 0 pwl(0 0 2u {vdd})
Vddd vddd 0 pwl(0 0 3u 0 3.5u {vddd})

* sequencer output with 1 ns edges, four clock periods from 4 us
Vclock clock 0 pwl(0 0 4u 0
+ 4.001u {vddd} 4.025u {vddd} 4.026u 0 4.050u 0
+ 4.051u {vddd} 4.075u {vddd} 4.076u 0 4.100u 0
+ 4.101u {vddd} 4.125u {vddd} 4.126u 0 4.150u 0
+ 4.151u {vddd} 4.175u {vddd} 4.176u 0 4.200u 0)
Rclock clock in 1k

.control
set num_threads=1
save v(in) v(out) v(pin) v(vdd) v(vddd)
tran 0.1n 4.22u 0 1n

* output during the pin supply ramp, then with the pin supply up and the core supply absent,
* then while the core supply rises. OUT follows a 2 us ramp to the top, because the latch resolves
* high before the start stack conducts, so only the second window is held near zero.
meas tran ramp_peak max v(out) from=0 to=2u
meas tran absent_peak max v(out) from=2.5u to=3u
meas tran rising_peak max v(pin) from=3u to=4u

* edges of the third clock period
meas tran vdd_level find v(vdd) at=4u
meas tran vddd_level find v(vddd) at=4u
let pin_half = vdd_level / 2
let in_half = vddd_level / 2
meas tran rise_delay trig v(in) val=$&in_half rise=3 td=3.9u targ v(pin) val=$&pin_half rise=3 td=3.9u
meas tran fall_delay trig v(in) val=$&in_half fall=3 td=3.9u targ v(pin) val=$&pin_half fall=3 td=3.9u

* a failed measure leaves its name undefined, so the line that uses it stops the run with an error
let delay_rise_ns = rise_delay * 1e9
let delay_fall_ns = fall_delay * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end
let ramp_out_v = ramp_peak
let absent_out_v = absent_peak
let startup_peak_v = rising_peak
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "ramp_out_v = $&ramp_out_v"
echo "absent_out_v = $&absent_out_v"
echo "startup_peak_v = $&startup_peak_v"
.endc
.end
