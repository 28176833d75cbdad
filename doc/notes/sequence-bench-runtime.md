# Run time of the sequence bench

## What was seen

The sequence bench (benches/sequence.sp) needed 194 to 234 s per corner on one core of the design machine, and CI recorded 850 to 915 s, against 480 s allowed for any bench there. Once the first release waited for the wake, the run grew from 10.8 us to 12.4 us. At tt the solver took 12225 time points for 10.8 us, and 40 to every clock cycle even while the channel sat in reset.

## Cause

Every corner of the pulse clock is a breakpoint, and after each breakpoint ngspice cuts the step to a tenth of the last one and climbs back by doublings. Four corners a cycle kept the step near 0.4 ns through the whole run, so the clock cost more than the channel's own transients. ngspice also lowers trtol from 7 to 1 in any deck that holds XSPICE devices, which shortens every step that the truncation error sets.

## Fix

The sequence bench takes a sine clock, written by `scripts/logic_stimulus.py --clock sine`, which crosses mid-supply on the same edges and sets no breakpoints. The sequencer then sees each rising edge at the first time point after it, so the maximum step, raised from 2 ns to 20 ns, must stay under the 25 ns before the data moves on the falling edge. `set xtrtol=7` restores the analog trtol, the pseudo-transient of the operating point was cut from 20 us to 5 us, and v(in), which no measurement reads, is no longer saved.

The reset and integration lengths are unchanged. The reset is already at the 20 cycles to which the sequencer clamps it, and 2 cycles after release COL is still 1e-4 V from the level of the first sample, which would be 0.08 % of the C3 step, so step_cycles stays at 8.

## Runs

Each figure below is from `signoff sim signoff/crail.toml sequence --corner C`, two corners at a time on the design machine, with wall time in seconds. The previous bench ran with the previous sequencer, and ratio_error_pct is compared on the same extracted core. At tt and ss_cold the previous figure on that core came from the previous deck, run in ngspice on the netlist that the new run had extracted, and the previous times there were taken on the earlier drawing of the core's capacitor bank.

| corner | previous bench | this bench | ratio_error_pct, previous | ratio_error_pct, this bench |
|---|---|---|---|---|
| tt | 233.7 s | 63.3 s | 0.587756 % | 0.587780 % |
| ss_cold | 227.1 s | 62.5 s | 0.539704 % | 0.539708 % |
| ff_hot | 193.8 s | 62.5 s | 0.649949 % | 0.649947 % |

The new bench takes 2904 to 3111 time points for 12.4 us, where the previous one took 11958 to 12386 for 10.8 us. Raising the maximum step from 10 ns to 20 ns saved 13 % of the run at ff_hot and moved the figure by 0.000004 %.
