# Stretch linearity at 20 uA

## Seen

The linearity20 row (20 uA on 2.4 pF, an 8.3 V/us ramp) gave 4.6 % at ff_hot with a 3.0 V supply and 1.54 % at tt, against 1 %. The buffer slewed at 9.1 V/us in the pmos-pair range at ff_hot, so a ramp at 91 % of the slew rate drove the input stage close to its limit over the lower part of the swing, and the lag there grew far beyond its value higher up.

## Cause

The pmos-pair range and the nmos-pair range did not slew equally, and the ramp crossed the hand-over, where the lag also stepped. The lower slew rate of the pmos range set the result.

## Fix

No change was made for this row alone. With the hand-over below VREF (see crail_buffer-handover-lag.md) the whole swing is slewed by the nmos pair, whose steered tail gives 12.4 to 16.9 V/us at the steepest point over the corners in the stability bench. The same tail and Miller capacitors are kept, so no power was spent on it.

## Run

| corner, 3.0 V | before | after |
|---|---|---|
| tt | 1.54 % | 0.687 % |
| ss_cold | not recorded | 0.666 % |
| ff_hot | 4.60 % | 0.498 % |

The command was `signoff sim signoff/crail.toml linearity20 --corner C --at vdd=3.0` for each corner C, on the circuits of commit f03f9e9.

## With the extracted core

Once crail_core was simulated from its first drawing, the row read 1.01 to 3.27 %, because the CTIA loop, slowed by 1.1 pF on OUT, could no longer follow an 8.3 V/us ramp into 2.4 pF closely enough (crail_core-out-loading.md). After the bank was redrawn with 238.8 fF on OUT (crail_core-bank-wiring.md), the loop crosses at 18.6 to 25.7 MHz on 2.4 pF, and the row reads 0.395 to 0.632 % over tt, ss_cold and ff_hot at 3.0 V, the worst at ss_cold (`signoff run signoff/crail.toml` on the tree of commit a34d8e9). The same buffer slews at 11.2 to 12.1 V/us, so the 20 uA ramp keeps about 25 % of slew margin. The stretch row is met, and it still gates nothing.
