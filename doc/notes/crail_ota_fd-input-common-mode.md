# Input common mode of crail_ota_fd held off VREF

## Seen

In the first cut the inputs settled well above VREF. In reset both outputs, and so both inputs, sat at 0.892 V at tt, 0.885 V at ss_cold and 0.902 V at ff_hot, against a VREF of 0.8 V. The levels came from the reset configuration of the differential stability bench (scripts/diff_stability_bench.py with the corner headers of signoff/diff.toml) and from the operating point of benches/diff/startup.sp. The operating point showed the tail 86 mV above the replica level at tt.

## Cause

Each load has to source the fold sink current less the pair's half of the tail, about 11 uA at every corner. The fixed part (16 units on vbp) gave 8.0 uA, so the controlled part had to sit at 2.8 uA, under a quarter of its 12.5 uA range. The sense pair XNCMA/XNCMB then ran at 1.9 and 0.56 uA. Its 2.5 uA tail gives it little transconductance, so holding that imbalance took 86 mV between its gates, which the loop put on the inputs' common mode. The replica also ran 11 % above the pair's current density, a few millivolts more.

## Fix

The fixed part is 9 units (4.5 uA), so the controlled part sits at 6.2 to 6.6 uA and the sense pair is within 0.15 uA of balance at every corner. The replica XPREP is 22 um wide, at the pair's current density. The reset level is now 0.795 V at tt, 0.797 V at ss_cold and 0.788 V at ff_hot (`signoff sim signoff/diff.toml stability --corner tt,ss_cold,ff_hot`, outs_dc_v_mode0). The largest load is now 17 uA against a 29 uA sink, which widens the bound that R34 asks for. The common-mode loop crosses a little higher (3.5 MHz in reset at tt, from 3.0 MHz), with 66.8 degrees or more at every corner.
