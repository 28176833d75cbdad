# Output during a fast pin supply ramp

## Seen

benches/levelup/delay.sp ramps VDD from 0 to its corner value in 2 us with VDDD at 0, and OUT follows VDD to within 1 mV of the top at tt, ss_cold and ff_hot (ramp_out_v, `signoff run signoff/levelup.toml`). The schematic does the same with this deck. Within 0.5 us after the ramp OUT is back under 0.5 uV (absent_out_v), and it stays there while VDDD rises. At tt, on the extracted cell, a 10 us ramp lifted OUT to 1.37 V (when VDD was 1.33 V) before it fell, and a 100 us ramp to 3.9 mV. benches/levelup.sp, with its 10 us ramp, reads OUT only at the end of the ramp and so did not show it.

## Cause

The cross-coupled pair resolves as soon as VDD passes the PMOS threshold, and it resolves with latch high. The start stack has two threshold drops and an 80 um gate, so it only conducts once VDD is well above that and then takes some hundreds of nanoseconds to pull latch_bar up and the latch over. A ramp faster than that ends with OUT high until the stack has won.

## Fix

None taken in the drawing, because the devices and sizes are those of the channel's schematic. OUT is low at every corner once VDD has been up for 0.5 us with VDDD absent. With a pin supply ramp of 2 us, RST, B0 to B3, TESTEN and EN would each be asserted from early in the ramp until shortly after its end.
