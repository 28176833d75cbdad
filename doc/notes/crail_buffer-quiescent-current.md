# Buffer quiescent current moving with the input level

## Seen

In the operating-point sweep at tt the output quiescent current was 6.8 uA with the input below 1.2 V and 14 uA above 1.9 V. The supply current rose from 25.7 uA to 33 uA, over the 30 uA budget in the NMOS-pair region. The same factor of two showed at ss_cold and ff_hot.

## Cause

When the current switch hands the tail to the NMOS pair, that pair draws its tail from the top fold sources. The current left in both summing branches drops from 3.5 uA to about 2 uA. The class-AB devices and their replica stacks run in weak inversion, where the output current goes as the square of the stack current over the class-AB device current. A smaller branch current therefore raises the output current.

## Fix

XMNM3 mirrors 3.6% of the steered tail out of the NMOS class-AB stack. The nmos stack current, and through XMNB1 the pmos stack current, then drop with the branch current, and the product that sets the output current stays nearly constant. No extra supply current is needed.

## Run

The operating-point sweep from 0.8 to 2.45 V now gives 7.4 to 8.2 uA at tt, 5.1 to 6.1 uA at ss_cold and 8.8 to 9.7 uA at ff_hot. The supply current at tt stays within 27.2 to 28.5 uA.

In the second round the output stage runs at about 14 uA, and XMNM3 takes 2.2% of the steered tail. The operating-point sweep at tt gives 13.8 to 15.7 uA from 0.8 to 2.3 V.
