* reference
Vref vref_source 0 0.8
Rref vref_source vref 100

* apd series resistance and junction, its anode bias is an ac ground
Rapd in apd 1k
Capd apd 0 1p

* column line
Ccol col 0 2p

* pins through the source impedance
Rrst rst_pin rst 1k
Rb0 b0_pin b0 1k
Rb1 b1_pin b1 1k
Rb2 b2_pin b2 1k
Rb3 b3_pin b3 1k
Rtesten testen_pin testen 1k
Rvtest vtest_pin vtest 1k
Ren en_pin en 1k

Xchannel in col vref ibias rst b0 b1 b2 b3 testen vtest en vdd 0 crail_channel
