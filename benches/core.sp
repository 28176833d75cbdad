CRAIL core alone, 1 uA on 0.6 pF from reset to full swing, and the capacitance between IN and OUT on each range
* unselected plates of the second core float in its ac run, so a 1 Tohm shunt on every node gives
* them a defined level; it leaks under 3 pA from any node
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
Xbuffer_bias ibbuf ibbuf vdd vdd sg13_hv_pmos w=10u l=2u ng=1
Xclamp_replica ibcl ibcl lift 0 sg13_hv_nmos w=16u l=2u ng=2
Xclamp_lift lift 0 0 rppd w=0.5u l=24u b=9
Xclamp_bypass ibcl 0 cap_cmim w=30u l=30u
Xwire_out out 0 cparasitic c=60f

* second core for the ac run: IN and INM held at the reference level, OUT driven, the feedback
* capacitance read from the current into IN
.param range=0
Vin_ac in_ac 0 dc 0.8 ac 0
Vout_ac out_ac 0 dc 1.55 ac 1
Ibias_ac vdd ibias_ac 5u
Vrst_ac rst_ac 0 0
Vb0_ac b0_ac 0 {range == 0 ? vdd : 0}
Vb1_ac b1_ac 0 {range == 1 ? vdd : 0}
Vb2_ac b2_ac 0 {range == 2 ? vdd : 0}
Vb3_ac b3_ac 0 {range == 3 ? vdd : 0}
Xcore_ac in_ac in_ac out_ac vref ibias_ac vdd 0 rst_ac b0_ac b1_ac b2_ac b3_ac en vdd 0 crail_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(rst)
tran 1n 2.6u 0 2n
wrdata core.dat v(out) v(in) v(rst)
destroy all

foreach range 0 1 2 3
  alterparam range = $range
  reset
  op
  ac lin 1 100k 100k
  let farads = imag(i(vin_ac)) / (2 * pi * 100k)
  let c_in_out_ff = farads * 1e15
  echo "c_in_out_ff_range$range = $&c_in_out_ff"
  destroy all
end
.endc
.end
