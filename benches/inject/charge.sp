CRAIL injector alone, test charge drawn from IN when TESTEN falls with VTEST at 2.0 V
xinject in vtest testen vdd 0 crail_inject
Vdd vdd 0 {vdd}

* IN held at VREF through an ammeter, as the CTIA holds it
Vref ref 0 0.8
Vmeter ref in 0

* tester pin and enable through the pin impedance, TESTEN falls at 1 us
Vvtest vtest_pin 0 2.0
Rvtest vtest_pin vtest 1k
Vtesten testen_pin 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Rtesten testen_pin testen 1k

.control
set num_threads=1
tran 1n 3u
meas tran charge integ i(vmeter) from=0.9u to=3u
meas tran charge_100ns integ i(vmeter) from=0.9u to=1.105u
let ct_ff = charge / 2.0 * 1e15
let short_pct = 100 * (1 - charge_100ns / charge)
echo "ct_ff = $&ct_ff"
echo "settle_short_pct = $&short_pct"
.endc
.end
