# Buffer loop-gain bench losing its operating point

## Seen

With the loop broken by a 1 GH inductor from OUT to INN and the AC injected through a 1 F capacitor, the operating point failed at some input levels (gmin and source stepping both failed). The AC results at those levels were missing. One ss_cold run gave no figures at 1.2 V, a later one none from 1.4 to 1.7 V, and one tt run none at 0.9 V.

## Cause

The inductor and capacitor leave the DC solution to the same closed loop, but the solver has to find it through an extra branch with no damping. The class-AB loop and the current switch give the Newton iteration several nearly flat directions, and stepping did not recover.

## Fix

The bench now drives INN from a unity voltage-controlled source on OUT with the AC source in series. The DC point is that of the plain follower, and the return ratio -V(OUT)/V(INN) is unchanged. The gate capacitance of INN no longer loads OUT in either form of the bench.

## Run

The loop-gain runs at tt, ss_cold and ff_hot over nine input levels now all converge.
