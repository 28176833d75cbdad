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
* the shifters' latches stop newton and gmin stepping, so the operating point comes from a transient
optran 0 0 0 10n 20u 0
save v(col) v(in) v(rst) v(testen) v(sample)
tran 1n 10.8u 0 2n
wrdata sequence.dat v(col) v(in) v(rst) v(testen) v(sample)
.endc
.end
