CRAIL differential channel linearity, 20 nA to 10 uA on 2.4 pF, signal on INS
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi
.include benches/diff/ramp_fixture.spi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(colp) v(coln) v(vref) v(ins) v(inr) v(rst)
* each current gets its own record length and largest step
foreach label 20n 200n 1u 3u 10u
  let amps = $label
  let swing = 2.4e-12 * 1.75 / amps
  let stop = 0.4e-6 + swing
  let largest = swing / 1000
  alter iapds dc = amps
  tran $&largest $&stop 0 $&largest
  let pair = v(vref) + v(colp) - v(coln)
  wrdata linearity_{$label}.dat pair v(ins) v(inr) v(rst)
  destroy all
end
.endc
.end
