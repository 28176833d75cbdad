# Common-mode range of crail_ota_fd under light on one input

## Seen

The first sign-off run of signoff/diff.toml failed linearity (7.44 % at ss_cold) and input_change (14 to 84 mV at every corner, 3.0 V). Below 3 uA both figures were small, but at 10 uA on INS both inputs fell together, to 0.35 V at tt and 0.21 V at ff_hot.

## Cause

Light on INS alone asks OUTS to source the whole current and OUTR nothing. The differential pair gives equal and opposite output currents, so half of the signal current is a common output current, which only the common-mode loop can supply by raising both loads. At 10 uA that is 5 uA on each load above the dark level. The controlled halves reached at most 12.5 uA and sat at 6.4 uA in the dark, so the sense pair ran out of range and the loop let the inputs' common mode fall until the pair and the clamps took the current.

## Fix

| try | change | worst input change | worst common-mode margin, reset | run |
|---|---|---|---|---|
| 1 | controlled halves seven units (0 to 17.5 uA) | 3.31 mV at ff_hot | 50.4 deg | `signoff sim signoff/diff.toml linearity stability overload startup --corner tt,ss_cold,ff_hot --samples 0` |
| 2 | six units | 6.14 mV at ss_cold | 57.4 deg | the same benches on a copy of the cell |
| 3 | seven units, 0.5 uA more in the controlled diode | 2.83 mV at ff_hot | 55.3 deg | the same |
| 4 | seven units, controlled diode and halves at l=1 um | 0.61 mV at ss_cold | 66.6 deg | the same |

Try 4 is in the cell. The larger range keeps the sense pair inside its range up to 10 uA on one input, and the shorter controlled mirror moves the pole at cmfb far above the common-mode crossing, which the larger mirror ratio had raised by 1.4 times. A load still reaches at most 22 uA against its 29 uA sink, so R34's bound holds. In the dark the inputs' common mode sits about 35 mV above VREF, because the controlled part runs at 37 % of its range.
