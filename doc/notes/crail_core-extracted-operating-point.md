# Operating point of the extracted core

## Seen

With crail_core simulated from its extraction, every channel bench needed ngspice's transient fallback for its operating point, and signoff noted it for each bench. The transient benches were unaffected, because they start in reset for 1 us. The noise and stability benches, which hold the output with 1 Gohm and no reset, failed: the 10 us default fallback left IN at 0.60 V and the output at 3.29 V, and the noise bench stopped on its level check. The currents into IN did not balance there (1.5 nA out against 2.7 nA in through the hold), so this was an unsettled transient and not a second operating point.

## Cause

The extraction gives one device for each finger (for example 72 tail units, 16 input-pair fingers and 32 fold-sink fingers), about 270 PSP instances in place of about 50. Newton, gmin stepping and source stepping all fail on this netlist at every corner tried, with or without the wire capacitance, the junction areas or the dummies. Merging each group of parallel fingers into one device again made gmin stepping converge, but merging them into groups of four did not, so no layout change short of undoing the unit structure would help. Other options (gminfactor, itl1, itl6, gmin, abstol, vntol, KLU) did not help either.

## Fix

The noise and stability benches take their operating point straight from a 3 ms transient (`optran 0 0 0 1u 3m 0`), which settles the 1 Gohm hold. A 1 us step is needed, because 10 us steps stopped on "timestep too small". The channel levels of the stability bench then agree within 0.3 mV with a 10 ms transient, and the noise bench output within about 10 mV, which moves the noise figure by under 0.1 e-. The fallback notes of the transient benches remain and are expected.

## Run

`signoff sim signoff/crail.toml stability --corner tt` gives the same levels and margins with 3 ms and 10 ms (75.26 and 77.26 degrees), and takes about 4 minutes. `signoff sim signoff/crail.toml noise --corner tt` gives 241.5 e- with either.
