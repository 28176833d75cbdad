CRAIL linearity, 20 nA to 10 uA on 2.4 pF
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi
.include benches/nodeset.spi
.include benches/linearity_run.spi
.end
