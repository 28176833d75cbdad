# Buffer layout tracks loading the fold nodes

## Seen

The first drawing of the buffer ran every net that leaves its row on a Metal2 track across the whole block to a Metal3 spine east of the devices, with tracks and spines 0.6 and 0.8 um apart. The loop margin of the extracted buffer as a follower into 2.02 pF was 49 to 52 deg at tt against 80 to 82 deg for the schematic (`signoff sim signoff/buffer.toml margin --corner tt`, and the same with `--schematic`). The fold nodes carried about 175 fF each, 79 fF of it from fold_p1 to fold_p2, and 58 fF joined fold_p2 to gate_n.

## Cause

Each fold node has devices in three rows, so it had three tracks of up to 180 um and a spine of 200 um, all at minimum space beside other signal nets. Removing the coupling capacitors of one group of nets at a time from the extracted netlist at 2.3 V gave back 13 deg for the fold nodes, 7 deg for the summing branches and 5 deg for the output gates.

## Fix

The nets that leave their row now rise on Metal4 spines placed near the middle of their own pins, so every track stops at its last pin or spine, and the tracks are 0.9 um apart. The margin at tt is 72 to 75 deg.
