CRAIL core alone, 1 uA on 0.6 pF from reset to full swing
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

Xcore in in out vref ibias ibbuf ibcl rst b0 b1 b2 b3 vdd 0 crail_core

* next stages as they load the core
* the buffer's bias diode, the clamp's replica with its lift and bypass, and the buffer's input
* gates with the output wire as one estimate
Xbuffer_bias ibbuf ibbuf vdd vdd sg13_hv_pmos w=10u l=2u ng=1
Xclamp_replica ibcl ibcl lift 0 sg13_hv_nmos w=16u l=2u ng=2
Xclamp_lift lift 0 0 rppd w=0.5u l=24u b=9
Xclamp_bypass ibcl 0 cap_cmim w=30u l=30u
Xwire_out out 0 cparasitic c=60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(rst)
tran 1n 2.6u 0 2n
wrdata core.dat v(out) v(in) v(rst)
.endc
.end
