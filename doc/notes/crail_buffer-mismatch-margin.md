# Buffer phase margin under mismatch at ss_cold

## Seen

Once the stability bench converged in every mismatch sample (crail_core-extracted-operating-point.md), `signoff sim signoff/crail.toml stability --corner tt,ss_cold,ff_hot`, on the tree of commit c553e47, also ran ten mismatch samples at ss_cold and at ff_hot. At tt the buffer margin stayed between 67.6 and 94.2 degrees, but five of the ten ss_cold samples fell under 60 degrees, sample 7 to 28.7 degrees at the top level (2.2 V) and 46.0 degrees at the bottom. At ff_hot the lowest sample gave 61.5 degrees. The row buffer_stability_mismatch ran its samples at tt only, so it did not show this.

## Cause

Sample 7 at ss_cold crossed at 47.7 MHz in place of 22.4 MHz. Its loop gain stayed near 0 dB from 15 to 40 MHz (+1.0 dB at 20 MHz, +0.8 dB at 40 MHz) with the phase at -76 to -125 degrees, and crossed only where the output and fold poles had taken the phase to -150 degrees. Above the Miller zero the gain settles to a shelf set by the input transconductance, the Miller resistor and the output stage. The output stage's quiescent current at 1.6 V varied from 7.6 to 28.1 uA between the six runs measured (14.0 uA nominal at ss_cold, 17.8 uA at tt), set through the class-AB stacks, whose current enters squared, by the smallest devices of the buffer: XMNS1, XMNB1 and XMNB2 at 1.15 x 0.6 um and XMPS1 at 1.8 x 0.5 um. A high output current raised the shelf to 0 dB, most at ss_cold, where the wcs rppd Miller resistor is largest; a low one lowered the output pole at ff_hot. Shorter Miller resistors alone moved the loss from ss_cold to ff_hot: at 116 um sample 7 gave 96 degrees, but sample 1 at ff_hot fell to 58.6 degrees.

## Fix

The class-AB stacks run at 2 uA in place of 0.5 uA with four times the width, the same current per unit width, so the vt mismatch of the stack devices halves: XMPB3 4 um, XMNS2 8 um, XMNS1 and XMNB1 4.6 um, XMPS1 7.2 um and XMPS2 16 um. XMNB2 keeps 1.15 um and gives XMPC a quarter of the stack current, as before. The Miller resistors are 130 um (about 34 kohm) in place of 155 um, which had been chosen for ff_hot before the stack change. The nominal output current still rose, from 17.8 to 26.7 uA at tt and 1.6 V, because the 1.15 um stack devices had run at a higher threshold than the wide output devices. With the 3 uA of the stacks, the supply power at tt rose from 444.7 to 485.0 uW in the sign-off run of commit c199740, under the 500 uW limit. The row buffer_stability_mismatch now runs its ten samples at tt, ss_cold and ff_hot.

## Run

Buffer margin at the top and bottom levels (b7, b1) in the channel stability bench, from the decks of the samples above with only the buffer changed:

| buffer | ss_cold s7 | ss_cold s4 | ss_cold s2 | ss_cold | tt | ff_hot | ff_hot s1 |
|---|---|---|---|---|---|---|---|
| 0.5 uA stacks, 155 um | 28.7 / 46.0 | 46.2 / 68.4 | 56.7 / 70.5 | 71.9 / 80.1 | 77.3 / 80.3 | 70.0 / 71.7 | 61.5 / 62.6 |
| 0.5 uA stacks, 116 um | 96.0 / 96.9 | 90.9 / 92.3 | 80.6 / 82.4 | 81.0 / 81.5 | 76.6 / 77.4 | 66.7 / 68.0 | 58.6 / 59.4 |
| 2 uA stacks, 155 um | 57.8 / 87.6 | 56.3 / 80.1 | 48.1 / 65.7 | 67.3 / 82.7 | 81.7 / 85.2 | 74.9 / 76.6 | 70.8 / 72.5 |
| 2 uA stacks, 116 um | 91.3 / 91.9 | 89.2 / 89.8 | 84.1 / 85.4 | 86.1 / 86.2 | 81.2 / 81.8 | 71.2 / 72.5 | 67.7 / 68.9 |
| 2 uA stacks, 130 um (kept) | 92.2 / 94.0 | 89.1 / 91.4 | 80.9 / 85.4 | 86.4 / 87.7 | 82.8 / 83.7 | 72.9 / 74.2 | 69.2 / 70.4 |

With the kept buffer, `signoff sim signoff/crail.toml stability` on the tree of commit c199740 gives 69.2 to 92.2 degrees over the thirty samples at tt, ss_cold and ff_hot, the lowest at ff_hot sample 1, and the five crossings of crossings/crossings.toml give 70.6 degrees or more. The buffer lag change falls from 4.79 to 3.82 mV at tt (6.47 to 5.05 mV at ss_cold), and the steepest slew from 14.7 to 12.1 V/us at tt and 12.9 to 11.3 V/us at ff_hot, above the 8.5 V/us budget.
