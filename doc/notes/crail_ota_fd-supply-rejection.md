# Supply rejection of the differential channel under mismatch

## Seen

A 10 mV step on VDD moved OUTS - OUTR by up to 4.0 uV in ten mismatch samples at tt on 0.3 pF, while the same step moved OUT of the single-ended channel by 25 uV. The vdd_rejection_mismatch row (1 % of the single-ended change) read 15.4 %. Without mismatch the difference moved by 2 nV, and VREF steps were rejected to 0.21 % in every sample. The figures came from benches/diff/rejection.sp with ten samples (`signoff sim signoff/diff.toml rejection --corner tt`).

## Cause

Every current of the first cut came from uncascoded mirrors whose drains follow VDD: the pmos reference sink (vbp), the cascode bias sinks and sources (vpc, vnc) and the 34 uA tail. A 10 mV step therefore moved both fold branches by a few nanoamperes. The common-mode loop takes the common part back through the controlled loads, but the pair and the load halves are matched only to a percent or two, so a few tens of picoamperes stay as a difference. The loop turns that into an input offset change, which the 1.3 pF at each input multiplies by about five at the output. The single-ended channel has no such cancellation, but its own figure is small for the same reason, so the row asks for a supply response of a few hundred nanovolts.

## Attempts

| attempt | change | worst sample | run |
|---|---|---|---|
| 0 | first cut | 15.4 % | ten samples at tt, as above |
| 1 | nmos cascodes on the vbp reference sink and a pmos cascode on vpc under the tail | 1.13 % | the same run on a copy of the cell |
| 2 | cascodes also on the vnc source and the vpc sink | 0.81 % | the same run on a copy of the cell |
| 3 | the nmos cascodes of attempt 2 biased from a second diode stacked on the pin's diode, in place of vnc | 0.27 % | ten samples at tt, after the common-mode range change of crail_ota_fd-common-mode-range.md (`signoff sim signoff/diff.toml rejection --corner tt`) |

Attempt 2 met the row, but the nmos cascodes took their gate from vnc, which the vbp branch itself makes. The bias then had a second state with no current in it. The corner run of every bench (`signoff sim signoff/diff.toml ... --corner tt,ss_cold,ff_hot --samples 0`) found it: after the supply ramp of the power and start-up benches the channel drew 125 uW at tt and both outputs stayed 0.7 V off their level.

## Fix

Attempt 3 is in the cell. Each reference branch and the tail has a cascode (XNTAILC, XNCASPC, XPCASNC, XPTC), so a VDD step leaves every mirrored current within far less than the pair can split. The pin current now runs through two stacked diodes (XNREFC on XNREF), and the upper one gives the nmos cascodes their gate, so the bias starts from the pin alone and each cascoded sink sits at the drain level of the diode it copies. The tail cascode takes its gate from vpc.
