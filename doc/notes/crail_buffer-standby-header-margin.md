# Buffer phase margin lost to the standby header

## Seen

After the standby switches were added, the buffer's phase margin on the schematic fell by 1.5 to 1.6 degrees at every corner, and its slew by up to 0.22 V/us. The lag and its change over the swing moved by less than 0.4 mV.

| corner | phase margin before | after | slew before | after | lag change before | after |
|---|---|---|---|---|---|---|
| tt | 81.95 deg | 80.36 deg | 12.05 V/us | 11.83 V/us | 3.91 mV | 3.88 mV |
| ss_cold | 85.67 deg | 84.21 deg | 12.31 V/us | 12.15 V/us | 5.17 mV | 4.94 mV |
| ff_hot | 71.94 deg | 70.32 deg | 11.23 V/us | 11.15 V/us | 4.16 mV | 4.26 mV |

## Cause

The header XHP sits in series with the source of XMPO and degenerates it. At tt it drops 17 mV at 29 uA, about 0.6 kohm against the 0.41 mS of XMPO. With a header twenty times wider in the same circuit the margin at tt and 2.2 V came back to 81.63 degrees, so about 1.3 degrees belong to the header and 0.3 degrees to the other switches. A switch in XMPO's drain instead of its source (14/1 um, 1.8 kohm) cost the same, through the pole of its resistance with XMPO's drain capacitance. A 2 pF or 4 pF MIM bypass from rail_p to VDD gave back only 0.1 to 0.25 degrees.

The header cannot simply be made wider, because at ff_hot an sg13_hv PMOS at zero VGS leaks about 20 pA per square at L = 1 um, and the header's leakage reaches COL. At 25 squares and L = 2 um the column leakage at 0 V rose from 0.61 nA to 0.81 nA, and at 30 squares to 0.90 nA, against the 1 nA limit.

## Status

The 20-square header is kept, and the buffer margin stays above its 60-degree row by 10 degrees at ff_hot on the schematic. It is not yet checked under mismatch or on the extracted core.

## Runs

Margins, slew and lag come from `signoff sim signoff/crail.toml stability --corner CORNER --schematic --samples 0` on copies of commits ca9901f (before) and a10d6da (after) outside the repository, in which the node guesses of benches/stability.spi and benches/nodeset.spi were renamed to the schematic hierarchy (xcore.xota.tail for xcore.xota_tail). The worst level is 2.2 V at every corner, before and after. The header, drain-switch and bypass variants were block-level runs of the buffer loop deck at tt and 2.2 V. The leakage of the wider headers comes from a DC sweep of COL on the buffer alone in standby at ff_hot.
