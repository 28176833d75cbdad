CRAIL stability, column buffer loop broken at its inverting input, at one output level
.include benches/stability.spi
* the hold current sets the level: 0.8 V plus hold times 1 Gohm, on 0.3 pF
.param mode=1 hold=0.75n ota_ac=0 buffer_ac=1

.control
set num_threads=1
* scripts/stability_bench.py gives the hold and the transient step with ngspice -D
if $?hold = 0
  set hold = 0.75n
end
if $?step = 0
  set step = 0.5u
end
alterparam hold = $hold
reset
* operating point as in benches/stability_ota.sp
optran 1 1 1 $step 3m 0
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
