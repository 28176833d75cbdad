CRAIL overload, 20 uA for 5 us on 2.4 pF between two 1 uA cycles
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi
.include benches/nodeset.spi
.include benches/overload_run.spi
.end
