# Operating point of the extracted core

## Seen

With crail_core simulated from its extraction, every channel bench needed ngspice's transient fallback for its operating point, and signoff noted it for each bench. The transient benches were unaffected, because they start in reset for 1 us. The noise and stability benches, which hold the output with 1 Gohm and no reset, failed: the 10 us default fallback left IN at 0.60 V and the output at 3.29 V, and the noise bench stopped on its level check. The currents into IN did not balance there (1.5 nA out against 2.7 nA in through the hold), so this was an unsettled transient and not a second operating point.

## Cause

The extraction gives one device for each finger (for example 72 tail units, 16 input-pair fingers and 32 fold-sink fingers), about 270 PSP instances in place of about 50. Newton, gmin stepping and source stepping all fail on this netlist at every corner tried, with or without the wire capacitance, the junction areas or the dummies. Merging each group of parallel fingers into one device again made gmin stepping converge, but merging them into groups of four did not, so no layout change short of undoing the unit structure would help. Other options (gminfactor, itl1, itl6, gmin, abstol, vntol, KLU) did not help either.

## Fix

The noise and stability benches take their operating point straight from a 3 ms transient (`optran 0 0 0 1u 3m 0`), which settles the 1 Gohm hold. A 1 us step is needed, because 10 us steps stopped on "timestep too small". The channel levels of the stability bench then agree within 0.3 mV with a 10 ms transient, and the noise bench output within about 10 mV, which moves the noise figure by under 0.1 e-. The fallback notes of the transient benches remain and are expected.

Even so, the 3 ms transient stopped on "timestep too small" at ss_cold and in several mismatch samples. A full set of node guesses taken from a converged solution let Newton converge at once, so every channel bench now starts from guesses for the OTA, buffer and clamp nodes (benches/nodeset.spi, and the same list in benches/stability.sp). The guesses use the extracted names of the core (x1/n becomes x1_n), and the ones under the PMOS devices are written against the supply so that they hold at 3.0 and 3.6 V. Guesses fixed at their 3.3 V values did not help at ss_cold. Note that ngspice stops on an expression guess for a node that does not exist, so `signoff sim ... --schematic` on these benches fails, while the extracted runs are unaffected. A 10 Mohm hold in place of 1 Gohm was also tried in the stability bench, and lost the operating point at ss_cold again.

With 1 us steps, three of the ten mismatch samples of the stability bench (samples 3, 6 and 7) still lost one of their eleven operating points. With 0.5 us steps those three converge, but samples 8 and 10 fail instead, and so does the crossing ff_cold (ff, -40 C, 3.6 V). The failures move from sample to sample with the step, so the remaining cause is the marginal convergence of the extracted netlist itself. The row buffer_stability_mismatch is not measured in full and stays in signoff/pending, as does the ff_cold crossing of the stability bench. The eight samples that converge give 67.6 to 89.3 degrees.

## Attempts

| attempt | stability at tt, ss_cold, ff_hot | mismatch samples lost |
|---|---|---|
| default fallback (10 us) | not measured at any corner | not run |
| 3 ms transient, 1 us steps | all three measured, ss_cold lost without guesses | 3, 6 and 7 with guesses |
| 10 Mohm hold in place of 1 Gohm | ss_cold lost again | 3 at ss_cold |
| 3 ms transient, 0.5 us steps, with guesses | all three measured | 8 and 10 (2, 3 and others in later runs) |
| buffer levels set by a bench source with the core held in reset | all three measured | 5 at a buffer level, 7 at a CTIA mode |

The fourth attempt asked whether the integrating state of the core was the trouble. The buffer's runs held the core in reset and fed the buffer input from a bench level, so that its loop was measured away from the 1 Gohm hold. Sample 5 then lost an operating point in reset too, and sample 7 lost one of the CTIA modes, which had converged before. The change was not kept. The failing operating points move between samples with every change to the deck, so the row stays unmeasured in part and in signoff/pending, with the levels that converge at 67.6 degrees or more in the stock deck.

## Run

`signoff sim signoff/crail.toml stability --corner tt` gives the same levels and margins with 3 ms and 10 ms (75.26 and 77.26 degrees), and takes about 4 minutes. `signoff sim signoff/crail.toml noise --corner tt` gives 241.5 e- with either.
