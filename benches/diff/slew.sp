CRAIL differential channel column buffers, slew and lag of each into its own 2 pF column line
* a 1 Tohm shunt on every node, as in benches/stability_slew.sp
.option rshunt=1e12
Vdd vdd 0 {vdd}
Ven en_pin 0 {vdd}
Ren en_pin en 1k

* the OTA's nmos mirror sinks each buffer's reference, three quarters and a quarter of the single-ended one
Iref_s ib_s 0 1.9u
Iref_r ib_r 0 0.6u

* a 4.2 V/us ramp from 0.8 to 2.4 V for the lag, then steps of 1.6, 0.5, 0.5, 1, 0.5 and 0.5 V for the slew
Vstep source 0 pwl(0 0.8 0.5u 0.8 0.881u 2.4 1.5u 2.4 1.51u 0.8 2u 0.8 2.01u 1.3 3u 1.3 3.01u 0.8 4u 0.8 4.01u 1.8 5u 1.8 5.01u 2.3 6u 2.3 6.01u 1.8 7u 1.8)
Rsource_s source in_s 1k
Rsource_r source in_r 1k
Xbuffers in_s col_s col_s ib_s en vdd 0 crail_buffer
Xbufferr in_r col_r col_r ib_r en vdd 0 crail_buffer
Ccolp col_s 0 2p
Ccoln col_r 0 2p
Xwire_colp col_s 0 cparasitic c=13f
Xwire_coln col_r 0 cparasitic c=13f

.control
set num_threads=1
tran 1n 7u 0 2n
foreach side s r
  let lag = v(in_{$side}) - v(col_{$side})
  let rate = deriv(v(col_{$side})) / 1e6
  meas tran lag_low find lag when v(in_{$side})=0.95 rise=1
  meas tran lag_start when v(in_{$side})=0.95 rise=1
  meas tran lag_stop when v(in_{$side})=2.3 rise=1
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
  echo "buffer_{$side}_lag_mv = $&lag_mv"
  echo "buffer_{$side}_lag_change_mv = $&lag_change_mv"
  echo "buffer_{$side}_slew_v_per_us = $&slew"
end
.endc
.end
