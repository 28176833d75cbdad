CRAIL stability, CTIA loop broken at the OTA input, in one configuration of the bank
.include benches/stability.spi
* modes: 0 reset on 0.3 pF, 1 on 0.3 pF, 2 on 2.4 pF, 3 on all four
.param mode=1 hold=0.75n ota_ac=1 buffer_ac=0

.control
set num_threads=1
* scripts/stability_bench.py gives the mode and the transient step with ngspice -D
if $?mode = 0
  set mode = 1
end
if $?step = 0
  set step = 0.5u
end
alterparam mode = $mode
reset
* where newton, gmin and source stepping fail on the extracted core, the operating point
* comes from a 3 ms transient. optran follows reset, which rebuilds the circuit and drops the
* switches that optran sets
optran 1 1 1 $step 3m 0
op
let level = v(ctia)
echo "level_v = $&level"
ac dec 40 100 10g
let ratio = -v(in) / v(inm)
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
