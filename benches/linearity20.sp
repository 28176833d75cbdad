CRAIL linearity stretch, 1 uA and 20 uA on 2.4 pF
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi
.include benches/nodeset.spi
.include benches/ramp_fixture.spi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(in) v(rst)
* each current gets its own record length and largest step
foreach label 1u 20u
  let amps = $label
  let swing = 2.4e-12 * 1.75 / amps
  let stop = 0.4e-6 + swing
  let largest = swing / 1000
  alter iapd dc = amps
  tran $&largest $&stop 0 $&largest
  wrdata linearity20_{$label}.dat v(col) v(in) v(rst)
  destroy all
end
.endc
.end
