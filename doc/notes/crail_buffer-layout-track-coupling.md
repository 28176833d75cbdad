# Buffer layout tracks loading the fold nodes

## Seen

The first drawing of the buffer ran every net that leaves its row on a Metal2 track across the whole block to a Metal3 spine east of the devices, with tracks and spines 0.6 and 0.8 um apart. The loop margin of the extracted buffer as a follower into 2.02 pF was 49 to 52 deg at tt against 80 to 82 deg for the schematic (`signoff sim signoff/buffer.toml margin --corner tt`, and the same with `--schematic`). The fold nodes carried about 175 fF each, 79 fF of it from fold_p1 to fold_p2, and 58 fF joined fold_p2 to gate_n.

## Cause

Each fold node has devices in three rows, so it had three tracks of up to 180 um and a spine of 200 um, all at minimum space beside other signal nets. Removing the coupling capacitors of one group of nets at a time from the extracted netlist at 2.3 V gave back 13 deg for the fold nodes, 7 deg for the summing branches and 5 deg for the output gates.

## First fix

The nets that leave their row rose on Metal4 spines placed near the middle of their own pins, so every track stopped at its last pin or spine, and the tracks were 0.9 um apart. The margin was 72.0, 73.1 and 62.9 deg at tt, ss_cold and ff_hot, against 80.5, 83.4 and 70.7 deg on the schematic.

## Remaining loss after the first fix

With every wiring capacitor removed from that extracted netlist the margin at ff_hot was 75.5 deg, so the wiring alone cost 12.6 deg there. Removing the wiring capacitors of one net at a time (ff_hot, 2.3 V) gave back 3.5 deg for fold_p1, 2.2 for branch_n, 1.9 for fold_p2, 1.8 for each output gate, 1.5 for fold_n2 and 1.4 for branch_p. The loss had three causes:

- A net took one spine for all its channels, placed at the median of all its pins. With the rows full of pins the spine often landed 30 to 50 um from the pins of one channel, so fold_p1 had 140 um of track and a spine across three rows.
- The channel tracks were in alphabetical order, so fold_p1 ran beside fold_p2 and gate_n beside gate_p.
- The fold nodes, output gates and summing branches had standby switches in a fourth row, the two pmos rows were in the order that put the fold sources between the pmos pair and the nmos rows, and the Miller capacitors were above the resistors, 60 to 100 um from the output devices.

## Second fix

| step | change | ff_hot margin (deg) |
|---|---|---|
| start | first fix | 62.9 |
| rows and packing | pmos pair row beside the nmos rows, standby switches in the rows of their nets, tracks packed left edge first with the signal nets on the lowest tracks | 62.6 |
| spine segments | one spine segment for each pair of neighbouring channels of a net, where the pins of both overlap | 64.8 |
| row order | fold sinks, cascodes, pairs and fold sources stacked in x over each other | 65.3 |
| capacitors | Miller capacitors beside the pmos output row on the channel of both output gates, spine segments allowed on risers of their own net | 65.3 |
| empty tracks | the tracks beside a signal track stay empty where it runs | 65.4 |

Each figure comes from the margin deck on the extracted netlist at ff_hot (`signoff sim signoff/buffer.toml margin --corner ff_hot`). Left-edge packing alone lost margin, because it filled the tracks beside the fold nodes. Two fingers for XMP5, XMP6, XMN5 and XMN6, sharing the fold or summing-node strip, moved the extracted margin at ff_hot from 65.4 to 65.2 deg and the schematic's from 70.7 to 71.1 deg, so the devices stay at one finger.

The final drawing is 135.0 x 136.7 um, with 22 to 27 fF on each fold node and summing branch and 37 fF on each output gate, against 34 to 40 fF and 48 to 53 fF before.

| corner | schematic (deg) | first fix (deg) | second fix (deg) |
|---|---|---|---|
| tt | 80.5 | 72.0 | 74.7 |
| ss_cold | 83.4 | 73.1 | 75.8 |
| ff_hot | 70.7 | 62.9 | 65.4 |

The second-fix figures are from `signoff run signoff/buffer.toml -j 2`. The row buffer_pm_mismatch of that run holds ten fixed-seed mismatch samples at each corner. The worst samples were 71.2 deg at tt, 70.0 deg at ss_cold and 63.1 deg at ff_hot, all from sample 4, and the ff_hot samples spread from 63.1 to 66.7 deg with a sigma of 1.1 deg.

## Open

The extracted margin is still 5 to 8 deg below the schematic. The rest of the wiring load is mostly inside the rows: risers 0.44 um apart over the devices, the strips of the common-centroid pairs, and fold nodes that still reach three rows. A drawing in which the rows on either side of a channel both bring their pins into it, with the fold sources beside the cascodes, would give each fold node one track.
