# Operating point of the extracted core

## Seen

With crail_core simulated from its extraction, every channel bench needed ngspice's transient fallback for its operating point, and signoff noted it for each bench. The transient benches were unaffected, because they start in reset for 1 us. The noise and stability benches, which hold the output with 1 Gohm and no reset, failed: the 10 us default fallback left IN at 0.60 V and the output at 3.29 V, and the noise bench stopped on its level check. The currents into IN did not balance there (1.5 nA out against 2.7 nA in through the hold), so this was an unsettled transient and not a second operating point.

## Cause

The extraction gives one device for each finger (for example 72 tail units, 16 input-pair fingers and 32 fold-sink fingers), about 270 PSP instances in place of about 50. Newton, gmin stepping and source stepping all fail on this netlist at every corner tried, with or without the wire capacitance, the junction areas or the dummies. Merging each group of parallel fingers into one device again made gmin stepping converge, but merging them into groups of four did not, so no layout change short of undoing the unit structure would help. Other options (gminfactor, itl1, itl6, gmin, abstol, vntol, KLU) did not help either.

## Fix

The noise and stability benches take their operating point straight from a 3 ms transient (`optran 0 0 0 1u 3m 0`), which settles the 1 Gohm hold. A 1 us step is needed, because 10 us steps stopped on "timestep too small". The channel levels of the stability bench then agree within 0.3 mV with a 10 ms transient, and the noise bench output within about 10 mV, which moves the noise figure by under 0.1 e-. The fallback notes of the transient benches remain and are expected.

Even so, the 3 ms transient stopped on "timestep too small" at ss_cold and in several mismatch samples. A full set of node guesses taken from a converged solution let Newton converge at once, so every channel bench now starts from guesses for the OTA, buffer and clamp nodes (benches/nodeset.spi, and the same list in the stability fixture, now benches/stability.spi). The guesses use the extracted names of the core (x1/n becomes x1_n), and the ones under the PMOS devices are written against the supply so that they hold at 3.0 and 3.6 V. Guesses fixed at their 3.3 V values did not help at ss_cold. Note that ngspice stops on an expression guess for a node that does not exist, so `signoff sim ... --schematic` on these benches fails, while the extracted runs are unaffected. A 10 Mohm hold in place of 1 Gohm was also tried in the stability bench, and lost the operating point at ss_cold again.

With 1 us steps, three of the ten mismatch samples of the stability bench (samples 3, 6 and 7) still lost one of their eleven operating points. With 0.5 us steps those three converged, but samples 8 and 10 failed instead, and so did the crossing ff_cold (ff, -40 C, 3.6 V). The failures moved from sample to sample with the step. That deck ran its eleven operating points one after another in one control script, each after alterparam and reset.

## The fifth attempt, which fixed it

Sample 8 of the sign-off run at commit 32f28f5 lost its operating point at the buffer's third level (hold 0.55 nA). The same level, run alone from that sample's deck, converged when the hold was written as 0.55n, and stopped on "timestep too small" when it was computed as `0.2n * 3 - 0.05n`, as the deck's loop did, so a difference in the last bit of the hold decided it. Three findings came from that run and from the source of ngspice's optran:

- reset rebuilds the circuit and drops the three switches that optran sets (no first iteration, no gmin stepping, no source stepping), while the step and the final time stay. After reset the deck's `optran 0 0 0` therefore ran newton, gmin stepping and source stepping first, and a failed source stepping left every node at nan, from which the transient started. Given after reset, the same optran skips them.
- Starting the transient from zero in every case (noopiter, no stepping) lost more points, not fewer: 17 of the 110 points of the ten samples at tt, and the all-capacitor configuration did not settle into the 0.95 to 2.15 V window in 3 ms. optran's supply ramp, set to the whole 3 ms, still lost a point in five of the ten samples, and left the levels up to 0.5 V short of where the hold puts them. In the ngspice source (optran.c) the ramp factor follows the cosine on past a shorter ramp time, so a shorter ramp is no remedy.
- Replacing the rppd resistors with ideal ones, or leaving out the clamp or the second buffer, did not change the rate of lost points (3 to 6 of 33 each at tt with a cold start), so no one block causes it.

The stability bench is now a command bench (scripts/stability_bench.py) that runs each operating point in its own ngspice process, from benches/stability_ota.sp and benches/stability_buffer.sp on the shared fixture benches/stability.spi, with the original optran settings (newton, gmin and source stepping, then a 3 ms transient of 0.5 us steps). The buffer's slew and lag come from benches/stability_slew.sp, the buffer alone on a bench source, as the second buffer of the old deck did. Most points now converge by newton or by stepping. With this bench, before its second step was added and with the buffer of commit 32f28f5, `signoff sim signoff/crail.toml stability --corner tt` converged every point of the nominal run and of the ten samples (121 points), as did those of ss_cold, ff_hot and the five crossings of crossings/crossings.toml, ff_cold included (77 points), with the same levels and margins as before where the old deck had converged (ff_hot: 74.69 and 69.97 degrees, with the buffer of that commit). With `--corner tt,ss_cold,ff_hot`, which also runs the ten samples at ss_cold and ff_hot, 2 of the 330 points stopped, both in ss_cold samples (sample 3 with all four capacitors, sample 10 at the buffer's sixth level). Each converged with 0.4 us and with 0.7 us steps to the same level and margin (1.55278 and 1.55279 V, 83.3242 degrees; 2.00412 V, 71.2738 degrees in both). The bench therefore runs a point that stops again with 0.4 us and then 0.7 us steps, prints each lost attempt and their count (stability_attempts_lost), and fails on any other error, on a point lost at every step, and on a level away from where its configuration puts it.

## Attempts

| attempt | stability at tt, ss_cold, ff_hot | mismatch samples lost |
|---|---|---|
| default fallback (10 us) | not measured at any corner | not run |
| 3 ms transient, 1 us steps | all three measured, ss_cold lost without guesses | 3, 6 and 7 with guesses |
| 10 Mohm hold in place of 1 Gohm | ss_cold lost again | 3 at ss_cold |
| 3 ms transient, 0.5 us steps, with guesses | all three measured | 8 and 10 (2, 3 and others in later runs) |
| buffer levels set by a bench source with the core held in reset | all three measured | 5 at a buffer level, 7 at a CTIA mode |
| each operating point in its own ngspice process | all three measured, and the five crossings | none of ten at tt; at ss_cold, two points that converge with another step |

The fourth attempt asked whether the integrating state of the core was the trouble. The buffer's runs held the core in reset and fed the buffer input from a bench level, so that its loop was measured away from the 1 Gohm hold. Sample 5 then lost an operating point in reset too, and sample 7 lost one of the CTIA modes, which had converged before. The change was not kept.

## Run

With the buffer of commit 32f28f5, the old deck gave the same levels and margins at tt with 3 ms and 10 ms transients (75.26 and 77.26 degrees), and `signoff sim signoff/crail.toml noise --corner tt` gives 241.5 e- with either. The command bench with its ten samples at tt takes about 1.5 minutes on 8 cores. After the buffer change of crail_buffer-mismatch-margin.md, `signoff sim signoff/crail.toml stability` (thirty samples at tt, ss_cold and ff_hot, and the three corners) lost 2 of its 363 points at 0.5 us steps, both recovered at 0.4 us, and the five crossings lost none.
