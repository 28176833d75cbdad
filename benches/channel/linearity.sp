CRAIL linearity, 20 nA to 10 uA on 2.4 pF, on the whole drawn channel
.include benches/fixture.spi
.include benches/channel/nodeset.spi
.include benches/linearity_run.spi
.end
