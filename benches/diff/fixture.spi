* reference, with a step that only the rejection bench sets
.param vref_step=0 vref_step_time=1u
Vref vref_source 0 pwl(0 0.8 {vref_step_time} 0.8 {vref_step_time + 10n} {0.8 + vref_step})
Rref vref_source vref 100

* signal and blind apd, series resistance and junction, anodes on an ac ground
Rapds ins apds 1k
Capds apds 0 1p
Rapdr inr apdr 1k
Capdr apdr 0 1p

* column pair
Ccolp colp 0 2p
Ccoln coln 0 2p

* pins through the source impedance
Rrst rst_pin rst 1k
Rb0 b0_pin b0 1k
Rb1 b1_pin b1 1k
Rb2 b2_pin b2 1k
Rb3 b3_pin b3 1k
Rtesten testen_pin testen 1k
Rvtest vtest_pin vtest 1k
Ren en_pin en 1k

Xchannel ins inr colp coln vref ibias rst b0 b1 b2 b3 testen vtest en vdd 0 crail_diff_channel
