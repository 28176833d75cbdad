# Bench time of the clean-clone run

## Seen

The clean-clone run of 6f27314's successor (the differential channel added, the configurations run side by side) passed every configuration but took 38 minutes on 8 cores, against the 30 minutes that CI aims at. `scripts/bench_time.py` summed 309.8 core-minutes of bench time, with ten threads sharing the eight cores: signoff/crail.toml 2194 s on five threads, signoff/diff.toml 1981 s on three, the block configurations 1278 s on two. The largest sums were the linearity (36.2 core-minutes), test-mode (33.0) and stability (28.5) benches of signoff/crail.toml and the overload (28.9) and test-mode (26.1) benches of signoff/diff.toml, each mostly mismatch samples.

## Cause

The ramps took 2000 steps each, the test-mode and overload records of the single-ended channel a 2 ns maximum step, and every mismatch sample repeats the whole record.

## Fix

No row changed. Each linearity ramp takes 1000 steps, which moved slope_error_pct at tt from 0.299016 to 0.29894 % and input_change_mv from 0.178314 to 0.17836 mV. The single-ended and differential test-mode records take a 5 ns maximum step (0.2449 to 0.2483 % at tt; 10 ns moved it to 0.2656 %, so the ramps keep 5 ns), and the single-ended overload record 10 ns (node_excursion_v 0.69388 to 0.69395 V, recovery_error_pct stays under 0.0001 %). The figures are from `signoff sim signoff/crail.toml linearity testmode overload --corner tt --samples 0` against the tt runs of that clean-clone run.
