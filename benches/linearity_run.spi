.include benches/ramp_fixture.spi

* a second source that switches the photocurrent on at release
.param step=0
Istep apd 0 pwl(0 0 0.21u 0 0.22u {step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(in) v(rst)
* each current gets its own record length and largest step
foreach label 20n 200n 1u 3u 10u
  let amps = $label
  let swing = 2.4e-12 * 1.75 / amps
  let stop = 0.4e-6 + swing
  let largest = swing / 1000
  alter iapd dc = amps
  tran $&largest $&stop 0 $&largest
  wrdata linearity_{$label}.dat v(col) v(in) v(rst)
  destroy all
end

alterparam step = 10u
reset
alter iapd dc = 0
let swing = 2.4e-12 * 1.75 / 10u
let stop = 0.4e-6 + swing
let largest = swing / 1000
tran $&largest $&stop 0 $&largest
wrdata linearity_release_10u.dat v(col) v(in) v(rst)
.endc
