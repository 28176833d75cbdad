CRAIL clamp alone, overload excursion active and in standby, leakage and onset at the input
Vdd vdd 0 {vdd}

* active clamp, 2 uA from the ota's pmos mirror
Ibcl vdd ibcl 2u
Ven en_pin 0 {vdd}
Ren en_pin en 1k
Xclamp in ibcl en vdd 0 crail_clamp

* input held at VREF by the ctia stand-in until 1 us, then the APD draws 20 uA for 5 us from 2 us
Vhold hold 0 0.8
Bhold hold in i=(v(hold) - v(in)) * 1m * v(release)
Vrelease release 0 pwl(0 1 1u 1 1.01u 0)
Rapd in apd 1k
Capd apd 0 1p
Iapd apd 0 pwl(0 300p 2u 300p 2.01u 20.0003u 7.01u 20.0003u 7.02u 300p)
* the rest of the channel on IN: bump pad and route 33 fF, core input 32 fF, grounded test unit 150 fF
Cload in 0 215f

* standby: EN low and the whole 5 uA pin current in IBCL
Ibcl_standby vdd ibcl_standby 5u
Ren_standby en_low en_standby 1k
Ven_standby en_low 0 0
Xstandby in_standby ibcl_standby en_standby vdd 0 crail_clamp
Bhold_standby hold in_standby i=(v(hold) - v(in_standby)) * 1m * v(release)
Rapd_standby in_standby apd_standby 1k
Capd_standby apd_standby 0 1p
Iapd_standby apd_standby 0 pwl(0 300p 2u 300p 2.01u 20.0003u 7.01u 20.0003u 7.02u 300p)
Cload_standby in_standby 0 270f

* input forced through 1 kohm for the leakage and the onset
Ibcl_probe vdd ibcl_probe 2u
Ren_probe en_pin en_probe 1k
Xprobe in_probe ibcl_probe en_probe vdd 0 crail_clamp
Vprobe probe 0 0.8
Rprobe probe in_probe 1k

.control
set num_threads=1

dc vprobe 0 0.8 2m
meas dc onset_v find v(in_probe) when i(vprobe)=20n cross=1

tran 2n 9u 0 5n
meas tran in_low min v(in) from=1.5u to=9u
meas tran standby_low min v(in_standby) from=1.5u to=9u
let excursion = 0.8 - in_low
let standby_excursion = 0.8 - standby_low
echo "node_excursion_v = $&excursion"
echo "standby_excursion_v = $&standby_excursion"

* leakage is the net current into IN, the follower's channel less the source junction
op
let leakage = i(vprobe) * 1e12
echo "in_leakage_pa = $&leakage"
.endc
.end
