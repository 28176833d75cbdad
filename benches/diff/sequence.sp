CRAIL differential channel test-mode sequence, four frames stepped by the sequencer under light, with VTEST held at 2.0 V
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi
.include benches/logic/sequencer.spi
.include benches/diff/sequence_settings.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 50 nA of light and 300 pA of dark current on INS, dark current alone on INR. Every frame integrates
* the same light between its two strobes, so the steps keep the capacitance ratios, and the 0.3 pF
* frame stays inside its swing
Iapds apds 0 50.3n
Iapdr apdr 0 0.3n
Vvtest vtest_pin 0 2.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol to 1 in any deck with XSPICE devices, so the analog default is restored
set xtrtol=7
* the shifters' latches stop newton and gmin stepping, so the operating point comes from a transient
optran 0 0 0 10n 5u 0
save v(colp) v(coln) v(vref) v(rst) v(testen) v(sample)
* the sine clock sets no breakpoints, so the maximum step must stay under the 25 ns from a rising edge to the
* data moving
* the last strobe falls near 12.34 us, because the first release waits for the wake
tran 1n 12.4u 0 20n
let pair = v(vref) + v(colp) - v(coln)
wrdata sequence.dat pair v(colp) v(coln) v(rst) v(testen) v(sample)
.endc
.end
