CRAIL test-mode sequence, four frames stepped by the sequencer, with VTEST held at 2.0 V
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi
.include benches/nodeset.spi
.include benches/logic/sequencer.spi
.include benches/logic/sequence_settings.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* no dark current, as in the test-mode bench
Iapd apd 0 0
Vvtest vtest_pin 0 2.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol to 1 in any deck with XSPICE devices, which costs time points in every quiet stretch, so
* the analog default is restored
set xtrtol=7
* the shifters' latches stop newton and gmin stepping, so the operating point comes from a transient
optran 0 0 0 10n 5u 0
save v(col) v(rst) v(testen) v(sample)
* the sine clock sets no breakpoints, so each edge reaches the sequencer up to one maximum step late, and the
* maximum step must stay under the 25 ns from a rising edge to the data moving
* the last strobe ends at 12325 ns, because the first release waits for the wake
tran 1n 12.4u 0 20n
wrdata sequence.dat v(col) v(rst) v(testen) v(sample)
.endc
.end
