# Differential loop crossing of crail_ota_fd

## Seen

With the single-ended input pair (80 um a side) and the wire loads of crail_diff_core (240 fF on each output), the differential loop crossed at 10.6 MHz on 0.3 pF and 19.0 MHz on 2.4 pF at ff_hot. The budget is 15 MHz on 0.3 pF and 20 MHz on 2.4 pF at every corner. The margins were far above the 60 degree rows (80 degrees in reset, 87 degrees integrating).

## Cause

As in the single-ended channel (crail_ota-loop-crossing.md), the crossing is the pair's transconductance times the feedback factor over the output load, and each output carries the array's own capacitance. The tail and the power cannot grow, because the channel draws 466 uW at tt.

## Fix

The pair is twice as wide (160 um a side, 16 fingers) at the same tail, which raises its gm/id in moderate inversion. The reset margin drops by 2 degrees and the 2.4 pF target is met at every corner. The 0.3 pF target stays missed at tt and ff_hot, because the extra gate capacitance at INS and INR lowers the feedback factor on the smallest range as much as the transconductance gains.

| corner | reset | 0.3 pF | 2.4 pF | all four | differential margin | common-mode loop crossing, 0.3 pF | common-mode margin |
|---|---|---|---|---|---|---|---|
| tt | 27.6 MHz | 13.9 MHz | 25.1 MHz | 26.3 MHz | 78.3 degrees | 1.75 MHz | 67.6 degrees |
| ss_cold | 31.0 MHz | 16.1 MHz | 28.4 MHz | 29.7 MHz | 77.8 degrees | 1.89 MHz | 68.8 degrees |
| ff_hot | 22.8 MHz | 11.3 MHz | 20.6 MHz | 21.6 MHz | 78.5 degrees | 1.49 MHz | 66.8 degrees |

The figures are from `signoff sim signoff/diff.toml stability --corner tt,ss_cold,ff_hot` on the schematic of crail_ota_fd and crail_bank with the drawn clamp, buffer and test unit. The common-mode loop crosses at 15 % or less of the differential loop in every configuration.

## Status

The table above is the pair-width change alone. With the cascoded bias and tail and the wider common-mode range that came after it (crail_ota_fd-supply-rejection.md, crail_ota_fd-common-mode-range.md), the clean-clone run of b3e2165 read 13.8, 13.7 and 11.1 MHz on 0.3 pF and 24.8, 24.2 and 20.3 MHz on 2.4 pF at tt, ss_cold and ff_hot, with 78.3 degrees or more. The 15 MHz target on 0.3 pF is missed at every corner. It would take a smaller output load, which comes with the drawing of the differential core, or more tail current, which the power budget does not allow.
