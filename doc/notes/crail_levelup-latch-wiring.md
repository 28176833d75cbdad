# Rising delay on the extracted latch

## Seen

The first extraction of crail_levelup slowed the rising output by 0.6 ns against the schematic, in `signoff sim signoff/levelup.toml levelup --corner tt,ss_cold,ff_hot` (and with `--schematic` for the schematic). The falling delay hardly moved.

| corner | schematic rise | schematic fall | first drawing rise | first drawing fall |
|---|---|---|---|---|
| tt | 3.71 ns | 3.04 ns | 4.31 ns | 2.86 ns |
| ss_cold | 3.93 ns | 3.13 ns | 4.56 ns | 2.97 ns |
| ff_hot | 3.79 ns | 3.32 ns | 4.29 ns | 3.09 ns |

## Cause

A rising output is a rising latch node, which only the 0.3/3 um cross-coupled PMOS charges. The drawn latch carried about 5 fF of wiring, of which 1.2 fF was to latch_bar and 0.66 fF to in_bar. Both of these move the other way during that edge, so their coupling counts about twice.

## Fix

The latch's Metal3 track was shortened by 1.7 um, with its riser onto the pull-up's gate bus placed beside the latch_bar column. The tracks were reordered so that latch runs 2.4 um from the in_bar track and 1.3 um from latch_bar. `signoff run signoff/levelup.toml` then gave 4.19, 4.44 and 4.21 ns rising and 2.85, 2.97 and 3.09 ns falling at tt, ss_cold and ff_hot, against the 10 ns limit of levelup_delay.
