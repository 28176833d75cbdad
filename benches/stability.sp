CRAIL stability, CTIA loop broken at the OTA input and column buffer loop broken at its inverting input
* unselected plates float with no dc conductance, so a 100 Gohm shunt on every node gives the
* operating point a defined plate level. At ff_hot a 1 Tohm shunt left some operating points
* without convergence. The shunts lift the output by about 60 mV, far below any loop impedance.
.option rshunt=1e11
.include cells/crail_core.spice
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vref vref_source 0 0.8
Rref vref_source vref 100
Rapd in apd 1k
Capd apd 0 1p
Ccol col 0 2p

* modes: 0 reset on 0.3 pF, 1 on 0.3 pF, 2 on 2.4 pF, 3 on all four
.param mode=1 hold=0.75n ota_ac=1 buffer_ac=0
Vrst rst_pin 0 {mode == 0 ? vdd : 0}
Vb0 b0_pin 0 {mode == 2 ? 0 : vdd}
Vb1 b1_pin 0 {mode == 3 ? vdd : 0}
Vb2 b2_pin 0 {mode == 3 ? vdd : 0}
Vb3 b3_pin 0 {mode >= 2 ? vdd : 0}
Rrst rst_pin rst 1k
Rb0 b0_pin b0 1k
Rb1 b1_pin b1 1k
Rb2 b2_pin b2 1k
Rb3 b3_pin b3 1k
Vtesten testen 0 0
Vvtest vtest 0 0

* the hold sets the output level, 0.75 nA puts it near mid-swing
Iapd apd 0 dc {hold}
Rhold in ctia 1g noisy=0
.nodeset v(ctia)={0.8 + hold * 1g} v(col)={0.8 + hold * 1g}
* starting guesses as in benches/nodeset.spi, for the blocks placed here without a channel
.nodeset v(xcore.xota_tail)=1.45 v(xcore.xota_fold_out)=0.32 v(xcore.xota_fold_ref)=0.32
.nodeset v(xcore.xota_stack_n)=0.31 v(xcore.xota_vnc)=1.14 v(xcore.xota_vbp)={vdd-0.9}
.nodeset v(xcore.xota_stack_p)={vdd-0.4} v(xcore.xota_vpc)={vdd-1.49} v(xcore.xota_mirror)={vdd-0.84}
.nodeset v(xcore.xota_source_out)={vdd-0.41} v(xcore.xota_source_ref)={vdd-0.41}
.nodeset v(xbuffer.ab_n)=1.43 v(xbuffer.ab_p)={vdd-1.65} v(xbuffer.cascode_n)=0.91
.nodeset v(xbuffer.cascode_p)={vdd-1.25} v(xbuffer.stack_n)=0.64 v(xbuffer.stack_p)={vdd-0.67}
.nodeset v(xbuffer.switch_ref)=0.5 v(xbuffer.steer)=0.73 v(xbuffer.branch_p)={vdd-0.62}
.nodeset v(xbuffer.gate_p)={vdd-0.64} v(xbuffer.gate_n)=0.65 v(xclamp.lift)=0.25

* the channel with both loops opened
Xcore in inm ctia vref ibias ibbuf ibcl rst b0 b1 b2 b3 vdd 0 crail_core
Xclamp in ibcl vdd 0 crail_clamp
Xbuffer ctia inn col ibbuf vdd 0 crail_buffer
Xinject in vtest testen vdd 0 crail_inject
Xwire_in in 0 cparasitic c=60f
Xwire_ctia ctia 0 cparasitic c=30f
Xwire_col col 0 cparasitic c=20f

* loop breaks: each input follows its return node and the test signal is added in series
* an inductor break left the operating point without convergence
Eota inm ota_drive in 0 1
Vota ota_drive 0 dc 0 ac {ota_ac}
Ebuffer inn buffer_drive col 0 1
Vbuffer buffer_drive 0 dc 0 ac {buffer_ac}

* a second buffer, fed by the bench, for slew and lag into the column load
Islew_bias slew_ib 0 5u
Vslew slew_source 0 pwl(0 0.8 0.5u 0.8 0.881u 2.4 1.5u 2.4 1.51u 0.8 2u 0.8 2.01u 1.3 3u 1.3 3.01u 0.8 4u 0.8 4.01u 1.8 5u 1.8 5.01u 2.3 6u 2.3 6.01u 1.8 7u 1.8)
Rslew slew_source slew_in 1k
Xslew slew_in slew_out slew_out slew_ib vdd 0 crail_buffer
Cslew slew_out 0 2p
Xwire_slew slew_out 0 cparasitic c=20f

.control
set num_threads=1
* the extracted core's operating point fails newton, gmin and source stepping, so the
* operating point is taken straight from a 3 ms transient. Every level then lies within
* 0.3 mV of a 10 ms one. Steps of 1 us stopped on "timestep too small" in three of the ten
* mismatch samples, and 0.5 us steps still lose two
optran 0 0 0 0.5u 3m 0
let worst = 180

* ctia loop in each configuration
foreach mode 0 1 2 3
  alterparam mode = $mode
  alterparam hold = 0.75n
  alterparam ota_ac = 1
  alterparam buffer_ac = 0
  reset
  op
  let level = v(ctia)
  echo "ota_out_dc_v_mode$mode = $&level"
  if $mode > 0
    if level < 0.95 or level > 2.15
      echo "error: mode $mode output sits outside 0.95 to 2.15 V, the loop gain would be read on a saturated amplifier"
    end
  end
  ac dec 40 100 10g
  let ratio = -v(in) / v(inm)
  let ratio_db = db(ratio)
  let ratio_phase = cph(ratio) * 180 / pi
  meas ac ugf when ratio_db=0 fall=1
  meas ac phase find ratio_phase at=ugf
  let margin = 180 + phase
  let ugf_mhz = ugf / 1e6
  echo "ota_pm_deg_mode$mode = $&margin"
  echo "ota_ugf_mhz_mode$mode = $&ugf_mhz"
  if margin < worst
    let worst = margin
  end
  destroy all
end
echo "ota_pm_deg = $&worst"

* buffer loop from 0.95 to 2.15 V in 0.2 V steps, across the pair hand-over
let worst = 180
foreach level 1 2 3 4 5 6 7
  let hold_value = 0.2n * $level - 0.05n
  alterparam mode = 1
  alterparam hold = $&hold_value
  alterparam ota_ac = 0
  alterparam buffer_ac = 1
  reset
  op
  let in_level = v(col)
  echo "buffer_in_dc_v_level$level = $&in_level"
  if abs(in_level - 0.8 - hold_value * 1e9) > 0.15
    echo "error: level $level operating point did not settle where the hold puts it"
  end
  ac dec 40 100 10g
  let ratio = -v(col) / v(inn)
  let ratio_db = db(ratio)
  let ratio_phase = cph(ratio) * 180 / pi
  meas ac ugf when ratio_db=0 fall=1
  meas ac phase find ratio_phase at=ugf
  let margin = 180 + phase
  let ugf_mhz = ugf / 1e6
  echo "buffer_pm_deg_level$level = $&margin"
  echo "buffer_ugf_mhz_level$level = $&ugf_mhz"
  if margin < worst
    let worst = margin
  end
  destroy all
end
echo "buffer_pm_deg = $&worst"

* slew and lag of the column buffer
alterparam hold = 0.75n
alterparam buffer_ac = 0
reset
tran 1n 7u 0 2n
let lag = v(slew_in) - v(slew_out)
let rate = deriv(v(slew_out)) / 1e6
meas tran lag_low find lag when v(slew_in)=0.95 rise=1
meas tran lag_high find lag when v(slew_in)=2.3 rise=1
meas tran lag_start when v(slew_in)=0.95 rise=1
meas tran lag_stop when v(slew_in)=2.3 rise=1
meas tran lag_most max lag from=$&lag_start to=$&lag_stop
meas tran lag_least min lag from=$&lag_start to=$&lag_stop
meas tran rise_low max rate from=2u to=2.5u
meas tran fall_low min rate from=3u to=3.5u
meas tran rise_high max rate from=5u to=5.5u
meas tran fall_high min rate from=6u to=6.5u
let lag_change_mv = (lag_most - lag_least) * 1e3
let slew = rise_low
if rise_high < slew
  let slew = rise_high
end
if -fall_low < slew
  let slew = -fall_low
end
if -fall_high < slew
  let slew = -fall_high
end
let lag_mv = lag_low * 1e3
echo "buffer_lag_mv = $&lag_mv"
echo "buffer_lag_change_mv = $&lag_change_mv"
echo "buffer_slew_v_per_us = $&slew"
.endc
.end
