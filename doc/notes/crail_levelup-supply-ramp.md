# Output during a fast pin supply ramp

## Seen

benches/levelup/delay.sp ramps VDD from 0 to its corner value in 2 us with VDDD at 0. On the first drawing OUT followed VDD to within 1 mV of the top at tt, ss_cold and ff_hot (`signoff run signoff/levelup.toml`), and the schematic did the same. OUT fell back under 0.5 uV within 0.5 us after the ramp and stayed there while VDDD rose. At tt, on the extracted cell, a 10 us ramp lifted OUT to 1.37 V (when VDD was 1.33 V) before it fell. benches/levelup.sp, with its 10 us ramp, reads OUT only at the end of the ramp and so did not show it.

The bench now runs the 2 us ramp and a 100 us ramp, and power_up_v is the highest level of OUT or the pin over both. Run by hand through ngspice with the kit's corner sections on the first drawing's extracted netlist, it gave the following.

| corner | 2 us ramp | 100 us ramp |
|---|---|---|
| tt | 3.31 V | 11.9 mV |
| ss_cold | 3.01 V | 7.4 mV |
| ff_hot | 3.53 V | 21.4 mV |
| ss_cold_hv (ss, -40 C, 3.6 V, 1.08 V) | 3.50 V | 7.4 mV |

On the schematic the 100 us ramp also failed at ff_hot, where OUT reached 1.41 V.

## Cause

The cross-coupled pair resolves as soon as VDD passes the PMOS threshold, and it resolves with latch high. The start stack has two threshold drops and an 80 um gate, so it only conducts once VDD is well above that, and it then takes some hundreds of nanoseconds to pull latch_bar up and the latch over. A ramp faster than that ends with OUT high until the stack has won.

Nothing in the cell set the direction in which the latch resolves. On the schematic the latch still resolved high with the start stack and the hold device removed, with the pull-down gates grounded, and with the output inverter's gates taken off latch. It also resolved high in each of twelve mismatch samples at tt (mos_tt_mismatch, seeds 1 to 12). The imbalance is small: an ideal capacitor of 2 fF from latch_bar to VDD turned the 2 us ramp at every corner, and 1 fF did not at tt and ff_hot.

## Fix

A PMOS in the VDD well (xstart_cap, 2/2 um) has its gate on latch_bar and its source, drain and well on VDD. A rising VDD carries latch_bar up through its gate capacitance, which keeps xup_bar off and turns the hold device on, so the latch resolves low from the start of the ramp. The start stack still holds it there once VDD is up and sets the latch after a loss of the core supply.

On the schematic a 1/1 um gate held at every corner on both ramps and in the twelve samples at tt, while a 1/0.5 um gate did not hold the 2 us ramp. The 2/2 um gate has four times the least area that held. The gate loads latch_bar, which only the 6 um pull-down discharges, and it added at most 0.14 ns to the rising delay on the schematic (ss_cold_hv, 3.36 to 3.50 ns). A 3/3 um gate would have added 0.35 ns.

The device is drawn in the pull-up row between xup_bar and xdrivep, inside the existing outline, and its gate bus joins the latch_bar riser on Metal2. Magic gives one terminal of this device the area and perimeter of the whole VDD diffusion (as = 75.7 pm²). This is harmless, because source, drain and well are all VDD.

## Results

From `signoff run signoff/levelup.toml -j 2` on the extracted layout (SIGNOFF PASS). The ss_cold_hv row is from `signoff sim signoff/levelup.toml levelup --corner ss_cold --at vdd=3.6 --samples 0 -j 1 --out build/levelup_ramp_hv`, which is the crossing of crossings/crossings.toml. Delays run from 50 % of IN to 50 % of the pin behind 1 kohm and 400 fF.

| corner | 2 us ramp | 100 us ramp | rising delay | falling delay |
|---|---|---|---|---|
| tt | 13.0 mV | 12.9 mV | 4.24 ns | 2.85 ns |
| ss_cold | 9.8 mV | 8.3 mV | 4.54 ns | 2.97 ns |
| ff_hot | 23.5 mV | 21.2 mV | 4.31 ns | 3.09 ns |
| ss_cold_hv | 9.9 mV | 8.4 mV | 3.88 ns | 2.67 ns |

Ramps of 0.5, 10 and 30 us, run by hand on the extracted netlist, stay under 27 mV at the same four corners. With mismatch (eight samples each at ss_cold, ff_hot and ss_cold_hv, by hand with the kit's mismatch sections, and `signoff sim signoff/levelup.toml levelup --corner tt --samples 10 -j 2`) the highest level was 30 mV at ff_hot.

benches/levelup.sp on the extracted layout (`signoff sim crossings/crossings.toml levelup --corner ss_cold_hv,ss_hot,tt,ss_cold,ff_hot --samples 0 -j 2 --out build/levelup_ramp_crossing`) gives the figures below. The static current is that of the first drawing within 0.1 nA at every corner, and the rising delay moved by 0.13 ns at most.

| corner | rising delay | falling delay | duty distortion | static current |
|---|---|---|---|---|
| ss_cold_hv | 3.89 ns | 2.67 ns | -2.42 % | 13.3 nA |
| ss_hot | 6.78 ns | 4.52 ns | -4.53 % | 5.37 nA |
| tt | 4.24 ns | 2.85 ns | -2.77 % | 6.99 nA |
| ss_cold | 4.54 ns | 2.97 ns | -3.15 % | 2.15 nA |
| ff_hot | 4.31 ns | 3.09 ns | -2.45 % | 25.5 nA |
