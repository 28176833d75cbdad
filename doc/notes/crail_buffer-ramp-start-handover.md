# Ramp start inside the lowered hand-over at ss_cold

## Seen

The first step of the hand-over change kept the lower of the two switch diodes (4/2 um at 0.5 uA) as the only one. The hand-over then lay at 0.70 V at tt, 0.58 V at ff_hot with a 3.0 V supply and 0.78 V at ss_cold, where only 92 % of the tail had moved to the nmos pair at 0.9 V. The ramp, which starts at 0.8 V, began inside the hand-over at ss_cold. The lag at 0.95 V was 45 mV against 60 mV higher up, and the lag change came to 13.5 mV at ss_cold while tt and ff_hot stayed at 4.9 and 5.7 mV. The phase margin at 0.8 V input fell to 65 degrees at ss_cold.

## Cause

The diode sat in weak inversion already, so a wider one lowered the switch level by only 16 mV at ss_cold. The hand-over is set by the diode voltage plus the switch source-gate voltage less that of the pmos pair, and the narrow switch (20/1 um) needed about 60 mV more than the pair at the same current.

## Fix

The switch is four times wider (80/1 um in four fingers) and the diode is 20/1 um at about 0.1 uA. The hand-over is now half done at 0.52 V at tt and 0.64 V at ss_cold, and 99.3 % of the tail is on the nmos pair at 0.8 V at ss_cold.

## Run

The DC follower sweep from 0.3 to 2.5 V with a probe on the switch drain, and the buffer ramp deck, gave at ss_cold a lag change of 4.0 mV once the switch was widened, with the lag at 0.95 V at 56 mV (Miller resistors still 130 um).
