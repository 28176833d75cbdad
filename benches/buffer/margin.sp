CRAIL column buffer loop margin as a follower into the column line, loop broken at INN
Vdd vdd 0 {vdd}
Iib ib 0 2.5u
Ven en_pin 0 {vdd}
Ren en_pin en 1k
Vinp inp_pin 0 1.55
Rinp inp_pin inp 1k

Xbuffer inp inn col ib en vdd 0 crail_buffer
Ccol col 0 2p
Xwire_col col 0 cparasitic c=13f

* loop break: INN follows COL with the test signal in series
Ebreak inn drive col 0 1
Vbreak drive 0 dc 0 ac 1

* INN's gate load stays on COL through copies of both input devices, whose sources and drains
* follow the buffer's own nodes, so that their current comes from the bench
Xload_p load_p_drain col load_p_source vdd sg13_hv_pmos w=50u l=1u ng=8
Eload_p_source load_p_source 0 xbuffer.source_p1 0 1
Eload_p_drain load_p_drain 0 xbuffer.fold_n1 0 1
Xload_n load_n_drain col load_n_source 0 sg13_hv_nmos w=20u l=1u ng=4
Eload_n_source load_n_source 0 xbuffer.source_n1 0 1
Eload_n_drain load_n_drain 0 xbuffer.fold_p1 0 1

.control
set num_threads=1
let worst = 360
foreach tag 095 155 230
  let level = $tag / 100
  alter vinp dc = level
  op
  let out = v(col)
  echo "out_v_$tag = $&out"
  if $tag = 155
    let supply = -i(vdd) * 1e6
    echo "iq_ua = $&supply"
  end
  ac dec 40 1k 10g
  let ratio = -v(col) / v(inn)
  let ratio_db = db(ratio)
  let ratio_phase = cph(ratio) * 180 / pi
  meas ac ugf when ratio_db=0 fall=1
  meas ac phase find ratio_phase at=ugf
  let margin = 180 + phase
  let ugf_mhz = ugf / 1e6
  echo "pm_deg_$tag = $&margin"
  echo "ugf_mhz_$tag = $&ugf_mhz"
  if margin < worst
    let worst = margin
  end
end
echo "pm_deg = $&worst"
.endc
.end
