CRAIL level shifter alone, output while the pin supply ramps without the core supply, then delay on a 20 MHz clock into the pin load
xshift in out vddd vdd 0 crail_levelup

* pin load
Rpin out pin 1k
Cpin pin 0 400f

* pin supply first, core supply 1 us after the ramp ends
.param ramp=2u
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.5u} {vddd})

* sequencer output with 1 ns edges, four clock periods from 2 us after the ramp
Vclock clock 0 pwl(0 0 1n {vddd} 25n {vddd} 26n 0 50n 0
+ 51n {vddd} 75n {vddd} 76n 0 100n 0
+ 101n {vddd} 125n {vddd} 126n 0 150n 0
+ 151n {vddd} 175n {vddd} 176n 0 200n 0) td={ramp + 2u}
Rclock clock in 1k

.control
set num_threads=1
save v(in) v(out) v(pin) v(vdd) v(vddd)

* 2 us ramp, core supply and clock
tran 0.1n 4.22u 0 1n
meas tran fast_out max v(out) from=0 to=3u
meas tran fast_pin max v(pin) from=0 to=3u
meas tran rising_peak max v(pin) from=3u to=4u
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
let power_up_fast_v = fast_out
if fast_pin > fast_out
  let power_up_fast_v = fast_pin
end
let startup_peak_v = rising_peak
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "startup_peak_v = $&startup_peak_v"
echo "power_up_fast_v = $&power_up_fast_v"

* the next run starts a new plot, so the fast figure is carried in a variable
set fast_v = $&power_up_fast_v

* 100 us ramp, stopped before the core supply rises
alterparam ramp=100u
reset
tran 1n 101u 0 20n
meas tran slow_out max v(out) from=0 to=101u
meas tran slow_pin max v(pin) from=0 to=101u

let power_up_slow_v = slow_out
if slow_pin > slow_out
  let power_up_slow_v = slow_pin
end
let power_up_v = $fast_v
if power_up_slow_v > power_up_v
  let power_up_v = power_up_slow_v
end
echo "power_up_slow_v = $&power_up_slow_v"
echo "power_up_v = $&power_up_v"
.endc
.end
