CRAIL differential stability, column buffer loop broken at its inverting input, at one input level
* a 1 Tohm shunt on every node, as in benches/stability_slew.sp, where the reference diode lost its
* operating point at ss_cold with bcs passives
.option rshunt=1e12
.param level=1.55 reference=1.9u
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vinp inp 0 {level}

* the OTA's nmos mirror sinks the buffer's reference from IB
Iref ib 0 {reference}

Xbuffer inp inn col ib en vdd 0 crail_buffer
Xwire_col col 0 cparasitic c=13f
Ccol col 0 2p

* loop break
Ebuffer inn drive col 0 1
Vbuffer drive 0 dc 0 ac 1

.control
set num_threads=1
* scripts/diff_stability_bench.py gives the level and the reference with ngspice -D
if $?level = 0
  set level = 1.55
end
if $?reference = 0
  set reference = 1.9u
end
alterparam level = $level
alterparam reference = $reference
reset
op
let level = v(col)
echo "level_v = $&level"
ac dec 40 100 10g
let ratio = -v(col) / v(inn)
let ratio_db = db(ratio)
let ratio_phase = cph(ratio) * 180 / pi
meas ac ugf when ratio_db=0 fall=1
meas ac phase find ratio_phase at=ugf
let margin = 180 + phase
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&margin"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
