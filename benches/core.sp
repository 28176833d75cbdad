CRAIL core alone, 1 uA on 0.6 pF from reset to full swing, the capacitance between IN and OUT on each range, and the loads on OUT, IN and the X buses
* unselected plates of the ac cores float, so a 1 Tohm shunt on every node gives them a defined
* level; it leaks under 3 pA from any node
.option rshunt=1e12
.include cells/crail_core.spice
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* reference and apd
Vref vref_source 0 0.8
Rref vref_source vref 100
Rapd in apd 1k
Capd apd 0 1p
Iapd apd 0 1.0003u

* pins through the source impedance
Vrst rst_pin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vb0 b0_pin 0 0
Vb1 b1_pin 0 {vdd}
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Rrst rst_pin rst 1k
Rb0 b0_pin b0 1k
Rb1 b1_pin b1 1k
Rb2 b2_pin b2 1k
Rb3 b3_pin b3 1k
Ven en_pin 0 {vdd}
Ren en_pin en 1k

Xcore in in out vref ibias ibbuf ibcl rst b0 b1 b2 b3 en vdd 0 crail_core

* next stages as they load the core
* the buffer's bias diode, the clamp's replica with its lift and bypass, and the buffer's input
* gates with the output wire as one estimate
Xbuffer_bias ibbuf ibbuf vdd vdd sg13_hv_pmos w=5u l=2u ng=1
Xclamp_replica ibcl ibcl lift 0 sg13_hv_nmos w=16u l=2u ng=2
Xclamp_lift lift 0 0 rppd w=0.5u l=24u b=9
Xclamp_bypass ibcl 0 cap_cmim w=30u l=30u
Xwire_out out 0 cparasitic c=34f

* two more cores for the ac runs, each with IN, INM and OUT held apart by sources of their own.
* in the first OUT is driven and the current into IN gives the feedback capacitance, the current
* out of OUT the load on OUT. in the second IN is driven, its current gives the load on IN, and the
* current into VSS, less that with no range selected, the selected X bus's capacitance to VSS.
.param range=-1
Ibias_out vdd ibias_out 5u
Vin_out in_out 0 dc 0.8 ac 0
Vinm_out inm_out 0 dc 0.8 ac 0
Vout_out out_out 0 dc 1.55 ac 1
Ibias_in vdd ibias_in 5u
Vin_in in_in 0 dc 0.8 ac 1
Vinm_in inm_in 0 dc 0.8 ac 0
Vout_in out_in 0 dc 1.55 ac 0
Vss_in vss_in 0 0
Vrst_ac rst_ac 0 0
Vb0_ac b0_ac 0 {range == 0 ? vdd : 0}
Vb1_ac b1_ac 0 {range == 1 ? vdd : 0}
Vb2_ac b2_ac 0 {range == 2 ? vdd : 0}
Vb3_ac b3_ac 0 {range == 3 ? vdd : 0}
Xcore_out in_out inm_out out_out vref ibias_out vdd 0 rst_ac b0_ac b1_ac b2_ac b3_ac en vdd 0 crail_core
Xcore_in in_in inm_in out_in vref ibias_in vdd 0 rst_ac b0_ac b1_ac b2_ac b3_ac en vdd vss_in crail_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(rst)
tran 1n 2.6u 0 2n
wrdata core.dat v(out) v(in) v(rst)
destroy all

save i(vin_out) i(vout_out) i(vin_in) i(vss_in)
op
ac lin 3 90k 110k
let omega = 2 * pi * frequency
let out_load = -imag(i(vout_out)) / omega * 1e15
let in_load = -imag(i(vin_in)) / omega * 1e15
let vss_load = imag(i(vss_in)) / omega * 1e15
meas ac c_out_ff find out_load at=100k
meas ac c_in_ff find in_load at=100k
meas ac c_in_vss_ff find vss_load at=100k
let found = c_out_ff + c_in_ff
set vss_none = "$&c_in_vss_ff"
destroy all

foreach range 0 1 2 3
  alterparam range = $range
  reset
  save i(vin_out) i(vout_out) i(vin_in) i(vss_in)
  op
  ac lin 3 90k 110k
  let omega = 2 * pi * frequency
  let feedback = imag(i(vin_out)) / omega * 1e15
  let vss_load = imag(i(vss_in)) / omega * 1e15 - $vss_none
  meas ac c_in_out_ff_range$range find feedback at=100k
  meas ac c_x_vss_ff_range$range find vss_load at=100k
  let found = c_in_out_ff_range$range + c_x_vss_ff_range$range
  destroy all
end
.endc
.end
