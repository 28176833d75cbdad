CRAIL channel, 1 uA on 0.6 pF from reset to full swing, with the sequencer setting reset and range
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi
.include benches/nodeset.spi
.include benches/logic/sequencer.spi
.include benches/logic/channel_settings.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 1 uA of photocurrent and 300 pA of dark current
Iapd apd 0 1.0003u
Vvtest vtest_pin 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the shifters' latches stop newton and gmin stepping, so the operating point comes from a transient
optran 0 0 0 10n 20u 0
save v(col) v(in) v(rst) v(b1) v(sample)
tran 1n 6.4u 0 2n
wrdata channel.dat v(col) v(in) v(rst) v(b1) v(sample)
.endc
.end
