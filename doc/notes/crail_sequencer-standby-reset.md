# Reset held high in standby

## Seen

With the first standby sequence, which held RST high and the range bits at their last value while the standby field was set, a run of the channel at tt in standby with RST and B1 high drew 92.8 uW from the supply in place of 16.5 uW. The clamp sourced about 23 uA and IN sat at 0.09 V.

## Cause

In standby the OTA holds its output low (XOFFO), so that no node of the core floats. With RST high the reset switch joins IN to that output, and the clamp, which stays biased in standby, feeds the path as it would an overload.

## Fix

crail_sequencer holds RST low while standby is set, as the level shifters do while VDDD is absent, and raises it again on the first edge after EN rises, so the channel is in reset before a frame starts. The sequencer bench checks RST low on every standby cycle after the first. The standby bench runs with every pin low, and reads 16.5 uW at tt.

## Runs

The 92.8 uW case was a standby deck with RST and B1 held high, run on the schematic at tt outside the repository. The fixed figures come from `signoff sim signoff/crail.toml logic --corner tt` and the standby bench of the clean-clone run of commit edc0488.
