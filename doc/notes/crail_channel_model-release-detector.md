# The model's release count missed a first release with EN low

## Seen

While EN was added to the model, the sequencer bench (`python3 scripts/logic_bench.py`, on the working tree between commits 384a999 and 674ebef) drove a second model instance through a release with EN low and then a release 4 µs after EN rose. The model counted one early release where two were expected, and the bench reported 1 failure.

## Cause

The model tracked releases in an `always @(rst)` block whose last value of rst started unknown. The bench's rst starts high from its declaration, which gives no event, so the first change seen was the release itself, and a change from unknown to low was not taken as a release.

## Fix

The release and EN edges are taken in the model's 1 ns step, against last values that start at rst high and EN high. An EN that is high from the start therefore counts as awake, and the first release of a run is always seen. With the fix both releases are counted and the bench reports 0 failures (`signoff sim signoff/crail.toml logic --corner tt` at commit 47ce70f).
