# Operating points of the stability and noise benches

## What was seen

The first stability run of the whole channel at tt put the CTIA output at 3.29 V in the 0.3 pF and 2.4 pF configurations, while the configuration with all four capacitors sat at 1.58 V as the hold intended. The log showed gmin and source stepping failing, and the IN and INM nodes, joined by the 1 GH break inductor, disagreed by 0.68 V. The noise bench put OUT at 3.20 V for the same reason. Later, with the inductor gone, a few buffer levels at ff_hot still settled 0.6 to 1.1 V away from where the hold puts them.

## Cause

An unselected plate is joined to the circuit only by off transistors and a capacitor, so it has no DC conductance, and the operating point is not defined for it. With the inductor break the solver also had to hold two high-gain loops through a near-singular element. The solver then fell back to a transient operating point, which is silently wrong.

## Fix

Both loops are now broken with a voltage-controlled source that copies the return node and a series test source, which gives the same return ratio. A shunt on every node gives the floating plates a defined level (rshunt of 1 Tohm in the noise bench, adding under 2 e- of noise, and 100 Gohm in the stability bench, which at ff_hot needs the stronger shunt and lifts the output by about 60 mV). Every operating point is checked: the CTIA output must lie inside 0.95 to 2.15 V in each integrating configuration, and each buffer level must lie within 0.15 V of where the hold puts it, or the run fails. The sign-off run at commit fa62850 then converged at every corner.

## Buffer slew deck at ss_cold with bcs passives

After the buffer's standby switches were added, `make crossings` on the tree of commit edc0488 lost the slew deck (benches/stability_slew.sp, the buffer alone) at ss_cold_bcs: gmin and source stepping and the transient operating point all failed, with the trouble on the reference diode IB. Node guesses for the buffer did not help. A 1 Tohm shunt on every node (`.option rshunt=1e12`), as the other stability decks have, let it converge, and the slew and lag at tt, ss_cold and ff_hot stayed as the clean-clone run of edc0488 printed them to four digits (`signoff sim crossings/crossings.toml stability --corner ss_cold_bcs,ss_cold,tt,ff_hot --samples 0`).
