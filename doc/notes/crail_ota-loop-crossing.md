# CTIA loop crossing against the 15 and 20 MHz budget

## Seen

With the bank redrawn (crail_core-bank-wiring.md), OUT carries 238.8 fF with no range selected, and the stability bench, which now keeps a copy of the input pair's gate on IN when it breaks the loop, gives these crossings (`signoff sim signoff/crail.toml stability --corner tt,ss_cold,ff_hot --samples 0` on the merge of the redrawn core, before the buffer's standby switches):

| corner | 0.3 pF | 2.4 pF | all four | reset | worst margin |
|---|---|---|---|---|---|
| tt | 13.30 MHz | 22.83 MHz | 23.83 MHz | 24.89 MHz | 70.6 degrees |
| ss_cold | 15.36 MHz | 25.66 MHz | 26.69 MHz | 27.71 MHz | 70.8 degrees |
| ff_hot | 10.65 MHz | 18.62 MHz | 19.48 MHz | 20.44 MHz | 68.2 degrees |

The budget of R9 is 15 MHz on 0.3 pF and 20 MHz on 2.4 pF at every corner. It is missed on 0.3 pF at tt and ff_hot, and on 2.4 pF at ff_hot. The gate copy alone lowers the crossings by about 6 % (5.74 to 5.36 MHz on 0.3 pF at tt on the first drawing).

## Cause

The folded cascode crosses at its input pair's transconductance times the feedback factor over the load at OUT. On 0.3 pF the feedback factor is about 0.18, because the APD's 1 pF, the test capacitor and the pair's gate sit at IN, and the load is OUT's own capacitance plus the feedback capacitor in series with IN. Even with the schematic core, whose OUT holds only the OTA's drains, the loop crosses at 15.7 MHz on 0.3 pF at ff_hot, so the 300 fF budget for OUT leaves no room for drawn wiring there. About 210 fF of what is left on OUT comes with the array itself (the 48 bottom plates over the substrate and the unselected X buses in series with their capacitors).

## Attempts

1. The bank redraw: OUT from 1136 fF to 238.8 fF, crossings as above (from 5.7 and 14.0 MHz at tt).
2. Twice the input pair width (160 um a side, the same 36 uA tail). With the schematic core and 200 fF added at CTIA in place of the drawn OUT, ff_hot went from 10.97 to 11.91 MHz on 0.3 pF and from 18.88 to 20.58 MHz on 2.4 pF, and the reset margin fell from 67.6 to 63.2 degrees.
3. A 44 uA tail (fold sinks at 32.5 uA), about 30 uW more. Same stand-in: 12.53 and 21.33 MHz at ff_hot, reset margin 63.6 degrees.
4. Both together: 13.75 and 23.42 MHz at ff_hot, but the reset margin fell to 58.6 degrees, under the 60 degree row.

Attempts 2 to 4 ran on copies of the tree at commit ca9901f outside the repository, with the node guesses renamed to the schematic hierarchy (`signoff sim signoff/crail.toml stability --corner tt,ff_hot --samples 0 --schematic`). In reset the feedback factor is near one, so any added transconductance raises that crossing toward the fold and mirror poles first.

5. The drawn channel. With every block drawn, the stability fixture takes the loads of the drawn channel: the extracted buffer input (26.5 fF) and the channel's own route on CTIA (7 fF against the 30 fF estimate), and 33 fF of pad and route on IN against 60 fF, which raises the feedback factor. With the extracted blocks but the old estimates, `signoff sim signoff/crail.toml stability --corner tt,ss_cold,ff_hot --samples 0` on commit 45122c7 gave 13.26 / 15.31 / 10.62 MHz on 0.3 pF and 22.79 / 25.61 / 18.57 MHz on 2.4 pF (tt / ss_cold / ff_hot). With the drawn channel's loads, the clean-clone run of commit 39e5e7e gave 14.01 / 16.24 / 11.16 MHz on 0.3 pF and 23.57 / 26.56 / 19.14 MHz on 2.4 pF, with the CTIA margin at 68.0 degrees or more. The budget is still missed on 0.3 pF at tt and ff_hot and on 2.4 pF at ff_hot, because OUT's load is the array's own.

## Status

No OTA change is taken. The 15 MHz target on 0.3 pF is out of reach at ff_hot within the reset margin and the power budget, and the 2.4 pF target at ff_hot would need attempt 2 for a 0.6 MHz gain at 4 degrees of reset margin. Every binding row holds with the crossings above, and the stability bench prints them at every corner (ota_ugf_mhz_mode0 to mode3).
