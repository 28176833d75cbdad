CRAIL differential channel overload, 20 uA for 5 us on INS and on INR, 0.3 and 2.4 pF
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* each 2.4 pF record: a reference cycle on INS, 20 uA for 5 us on one input until reset, then the
* reference cycle again. The reference current gives 0.83 V/us on either range. The 0.3 pF records
* start the overload at 0.5 us and end with the reset, because only their excursion is judged
.param farads=2.4p overloaded=0 start=2.3u
.param reference={2.0u * farads / 2.4p}
Iapds apds 0 pwl(0 {reference + 0.3n} {start} {reference + 0.3n} {start + 10n} {overloaded == 0 ? 20u : 0.3n} {start + 5u} {overloaded == 0 ? 20u : 0.3n} {start + 5.01u} {reference + 0.3n})
Iapdr apdr 0 pwl(0 0.3n {start} 0.3n {start + 10n} {overloaded == 1 ? 20u : 0.3n} {start + 5u} {overloaded == 1 ? 20u : 0.3n} {start + 5.01u} 0.3n)
Vrst rst_pin 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0 {start + 5u} 0 {start + 5.01u} {vdd} {start + 6u} {vdd} {start + 6.01u} 0)
Vb0 b0_pin 0 {farads < 1p ? vdd : 0}
Vb1 b1_pin 0 0
Vb2 b2_pin 0 0
Vb3 b3_pin 0 {farads < 1p ? 0 : vdd}
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(colp) v(coln) v(vref) v(ins) v(inr) v(rst) v(vdd) v(xchannel.outs) v(xchannel.outr)
* side 0 overloads INS and side 1 INR, on 2.4 pF (b3) and on 0.3 pF (b0)
foreach range 3 0
  foreach side 0 1
    alterparam overloaded = $side
    alterparam farads = 2.4p
    alterparam start = 2.3u
    let stop = 10.6u
    if $range = 0
      alterparam farads = 0.3p
      alterparam start = 0.5u
      let stop = 6.6u
    end
    reset
    tran 10n $&stop 0 10n
    let pair = v(vref) + v(colp) - v(coln)
    let outs = v(xchannel.outs)
    let outr = v(xchannel.outr)
    wrdata overload_b{$range}_side{$side}.dat pair v(ins) v(inr) v(vref) v(rst) v(vdd) outs outr
    destroy all
  end
end
.endc
.end
