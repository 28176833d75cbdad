# Bench time of the clean-clone run

## Seen

The clean-clone run of bf98763 (the differential channel added, the configurations run side by side) passed every configuration but took 38 minutes on 8 cores, against the 30 minutes that CI aims at. `scripts/bench_time.py` summed 309.8 core-minutes of bench time, with ten threads sharing the eight cores: signoff/crail.toml 2194 s on five threads, signoff/diff.toml 1981 s on three, the block configurations 1278 s on two. The largest sums were the linearity (36.2 core-minutes), test-mode (33.0) and stability (28.5) benches of signoff/crail.toml and the overload (28.9) and test-mode (26.1) benches of signoff/diff.toml, each mostly mismatch samples.

## Cause

The ramps took 2000 steps each, the test-mode and overload records of the single-ended channel a 2 ns maximum step, and every mismatch sample repeats the whole record.

## Fix

No row changed. Each linearity ramp takes 1000 steps, which moved slope_error_pct at tt from 0.299016 to 0.29894 % and input_change_mv from 0.178314 to 0.17836 mV. The single-ended and differential test-mode records take a 5 ns maximum step (0.2449 to 0.2483 % at tt; 10 ns moved it to 0.2656 %, so the ramps keep 5 ns), and the single-ended overload record 10 ns (node_excursion_v 0.69388 to 0.69395 V, recovery_error_pct stays under 0.0001 %). The figures are from `signoff sim signoff/crail.toml linearity testmode overload --corner tt --samples 0` against the tt runs of that clean-clone run.

## After the fix

The clean-clone run of b3e2165 passed every configuration in about 27 minutes. signoff/crail.toml took 1425 s on five threads and signoff/diff.toml 1534 s on three, and `scripts/bench_time.py` summed 208.6 core-minutes, 112.5 of them in signoff/crail.toml and 75.4 in signoff/diff.toml. The longest run took 253 s (the model bench at ff_hot). signoff/diff.toml stays over the 50 core-minutes planned for it, mostly in the ten mismatch samples of its test-mode (24.2) and overload (20.9) benches, each about 1.5 times as long a run as the single-ended one because of the second buffer and the second bank. The figure is read from run folders while ten threads share eight cores, so it is about a quarter above the processor time.

The next clean-clone run, of 7355946 with the slew row added, passed every configuration in 23.1 minutes: signoff/crail.toml 1258 s, signoff/diff.toml 1353 s, the block configurations 764 s, and 183.3 core-minutes of bench time, 98.6 in signoff/crail.toml and 66.6 in signoff/diff.toml. The longest run took 223 s.
