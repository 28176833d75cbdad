CRAIL overload, 20 uA for 5 us on 2.4 pF between two 1 uA cycles, on the whole drawn channel
.include benches/fixture.spi
.include benches/channel/nodeset.spi
.include benches/overload_run.spi
.end
