# Buffer lag changing across the pair hand-over

## Seen

The second buffer of the stability bench, driven by a 4.2 V/us ramp into 2 pF plus 20 fF, lagged its input by a nearly constant amount in each single-pair region and by 12 to 16 mV less at the pair hand-over. The lag change over 0.95 to 2.3 V (buffer_lag_change_mv) was 16.0 mV at tt, 15.6 mV at ss_cold and 19.4 mV at ff_hot, and 23.5 mV at ff_hot with a 3.0 V supply. The loop crossed near 14 MHz in the single-pair regions and up to 20 MHz at the hand-over, where the phase margin also had its minimum (62.0 degrees at ff_hot in the channel bench). The lag dip was nearly all of the channel's slope error at 10 uA.

## Cause

For a ramp well below the slew rate the lag is the input difference at which the pairs pass the current that the Miller capacitors need. With a constant summed tail this difference is the same for one pair or for two only if both pairs are in weak inversion without degeneration. The source resistors and the moderate inversion of the pairs add a part that halves when each pair carries half the tail, so the lag dips wherever both pairs conduct. Pairs in pure weak inversion would fix the ratio of loop bandwidth to slew rate at 1/(2nUT), about 23 MHz at 10 V/us, which the output stage cannot hold with margin into 2 pF on the available current.

A buffer with the switch forced on showed that the nmos pair alone follows from 0.8 V upwards at every corner, including ss_cold at 3.0 V, where its tail node sits at 0.08 V at 0.8 V input and the crossover drops from 14 to 12 MHz.

## Fix

The switch gate is now a single wide nmos diode (XMNSW, 20/1 um at about 0.1 uA) in place of two stacked diodes, and the switch (XMSW) is four times wider. The hand-over moves from 1.3 to 1.7 V to about 0.5 V at tt and 0.65 V at ss_cold, so the nmos pair carries the whole steered tail over the signal range at every corner and the pmos pair only works below VREF. The diode follows the nmos threshold, so the hand-over moves with the corner in the direction the nmos pair needs.

The lag that is left changes by about 4 mV over the range, because the body effect lowers the slope factor n of the nmos pair as its sources rise, which raises its transconductance. At ss_cold the lag also builds up slowly after the ramp starts at 0.8 V (52 mV at 0.95 V against 59 mV at 1.2 V), which adds about 2 mV there.

## Run

Block deck of the buffer alone (loop gain at 0.8 to 2.45 V, ramp and steps as in the stability bench) and the channel benches at commit f03f9e9:

| figure | tt | ss_cold | ff_hot | ff_hot, 3.0 V |
|---|---|---|---|---|
| buffer_lag_change_mv | 4.79 | 6.47 | 4.28 | 4.46 (block deck) |
| buffer_lag_mv | 53.0 | 52.3 | 58.2 | |
| buffer_slew_v_per_us | 14.7 | 15.3 | 12.9 | |
| linearity slope_error_pct, 3.0 V | 0.295 | 0.251 | 0.368 | |
| linearity input_change_mv, 3.0 V | 0.254 | 0.223 | 0.382 | |

The commands were `signoff sim signoff/crail.toml stability --corner C` and `signoff sim signoff/crail.toml linearity --corner C --at vdd=3.0` for each corner C. The ten mismatch samples of the stability bench at tt give a lag change of 4.3 to 5.3 mV.
