# First release after the sequencer's reset

## What was seen

Once the logic benches also checked the releases that follow the sequencer's own reset, the previous RTL gave 16 failures. The first test frame of crail_sequencer_tb.sv released 64 cycles after the sequencer left reset (its reset lasted 20 cycles where 56 were expected), and crail_sequencer_reset_tb.sv saw 14 releases 70 cycles after rst_n rose. The sequence bench showed the same on transistors. The bridges hold every sequencer output low while the operating point is found, so the channel starts that bench in standby and EN rises at the start of the transient. Its first release came 3.1 us later.

## Cause

The wake count was preset full in reset, on the assumption that EN had been high long before. But a reset sets en high itself, so after a reset asserted in standby, or at power-up, the channel had not been awake for 5 us when the first frame released.

## Fix

The count is cleared in reset and runs from the edge on which the sequencer leaves it, so the first release comes at the later of E + reset_length and that edge + 100 cycles. crail_sequencer_tb.sv expects this exact release for its first frame, and crail_sequencer_reset_tb.sv counts every release with en high that comes less than 102 cycles after rst_n rose as a failure. scripts/logic_bench.py adds those failures to logic.failures.

## Runs

The 16 failures came from `python3 scripts/logic_bench.py --work DIR` with the new benches on the previous RTL. With the fix, `signoff sim signoff/crail.toml logic --corner tt` gave 0 failures and 0 unknown outputs, with the least release 100 cycles after en rose or the sequencer left reset. The planted fault tests/faults/test_mode_skips_c2.patch still applies and gives 17 failures.
