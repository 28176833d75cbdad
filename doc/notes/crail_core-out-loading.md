# CTIA loop bandwidth with the drawn bank

## Seen

With crail_core simulated from its extraction, the CTIA loop of the stability bench crossed at 5.7 MHz on 0.3 pF and 14.0 MHz on 2.4 pF at tt, against 18.97 and 28.2 MHz with the schematic core. The budget of R9 is 15 and 20 MHz. The phase margin rose from 76 to 82 degrees to 75 to 87 degrees.

| corner | 0.3 pF | 2.4 pF | all four | reset |
|---|---|---|---|---|
| tt | 5.74 | 13.95 | 15.10 | 16.35 |
| ss_cold | 6.75 | 15.83 | 17.05 | 18.27 |
| ff_hot | 4.54 | 11.49 | 12.50 | 13.68 |

Crossover frequencies in MHz, from `signoff run signoff/crail.toml` at commit 23823c2.

## Cause

The folded cascode is a single stage, so its crossover is its transconductance over the load at OUT. The shields of R24 put 454 fF of wiring from OUT to VSS (the Metal4 joins of the bottom plates under the VSS Metal5), and every unselected capacitor hangs from OUT in series with its X bus's 136 to 281 fF to the shields, about 0.57 pF more. The load at OUT grows from about 0.36 pF to about 1.4 pF. The 127 fF from X0 to VSS also adds to the capacitance at IN on the 0.3 pF range, which raised the noise from 231 e- to 241.5 e-.

## Fix

None taken. The shields are what hold the plates apart (R24), and more OTA current does not fit the power limit. Every binding row is met on the extracted core: linearity 0.314 % worst, input change 0.66 mV, test ratio 0.205 %, recovery 1.4e-5 %. The 10 uA ramp lies within 1.44 mV of a straight line. The stretch linearity at 20 uA falls to 1.06 to 3.10 % (0.50 to 0.69 % with the schematic core), because the loop can no longer follow an 8.3 V/us ramp into 2.4 pF with 1 mV of error, and stays missed.

The bank was later redrawn without the shields and mesh, which brought OUT to 238.8 fF (crail_core-bank-wiring.md). The crossings that remain are in crail_ota-loop-crossing.md.
