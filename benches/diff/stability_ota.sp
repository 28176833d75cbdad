CRAIL differential stability, both CTIA loops broken at the OTA inputs, in one configuration of the banks
.include cells/crail_diff_core.spice
.include benches/diff/stability.spi
* modes: 0 reset on 0.3 pF, 1 on 0.3 pF, 2 on 2.4 pF, 3 on all four
.param mode=1 hold=0.75n diff_ac=0.5 common_ac=0

.control
set num_threads=1
* scripts/diff_stability_bench.py gives the mode with ngspice -D
if $?mode = 0
  set mode = 1
end
alterparam mode = $mode
reset
op
let level_s = v(outs)
let level_r = v(outr)
echo "level_s_v = $&level_s"
echo "level_r_v = $&level_r"

* differential loop
ac dec 40 1k 10g
let ratio = -(v(ins) - v(inr)) / (v(inms) - v(inmr))
let ratio_db = db(ratio)
let ratio_phase = cph(ratio) * 180 / pi
meas ac ugf when ratio_db=0 fall=1
meas ac phase find ratio_phase at=ugf
let margin = 180 + phase
let ugf_mhz = ugf / 1e6
echo "diff_pm_deg = $&margin"
echo "diff_ugf_mhz = $&ugf_mhz"

* common-mode loop
alter vdiffs acmag=0
alter vdiffr acmag=0
alter vcommons acmag=0.5
alter vcommonr acmag=0.5
ac dec 40 1k 10g
let ratio_common = -(v(ins) + v(inr)) / (v(inms) + v(inmr))
let ratio_common_db = db(ratio_common)
let ratio_common_phase = cph(ratio_common) * 180 / pi
meas ac ugf_common when ratio_common_db=0 fall=1
meas ac phase_common find ratio_common_phase at=ugf_common
let margin_common = 180 + phase_common
let ugf_common_mhz = ugf_common / 1e6
echo "common_pm_deg = $&margin_common"
echo "common_ugf_mhz = $&ugf_common_mhz"
.endc
.end
