# crail_ota load mirror headroom

## What was seen

In the first operating point of crail_ota at tt (3.3 V, 27 °C, OUT held at 1.55 V), the sources of the PMOS load cascodes sat at 2.705 V. The load mirror therefore took 0.60 V below VDD, although its devices need only about 0.18 V of Vdsat. At ss_cold and 3.0 V that would have left too little room for the output cascode at the top of the 0.8 to 2.3 V swing.

## Cause

The PMOS cascode bias is a stack of a triode device (XPVT) and a diode-connected replica of the load cascode (XPVC). XPVT was drawn at 1 µm by 6 µm, which is too weak for its 2.5 µA, so it dropped the replica's source too far and VPC came out low.

## Fix

XPVT was shortened to 1 µm by 3.5 µm. The voltage across the load mirror is now 0.42 V at tt, 0.37 V at ss_cold and 0.49 V at ff_hot. With the fix, the DC gain at ss_cold and 3.0 V is 76.7 dB with OUT at 2.3 V and 63.9 dB with OUT at 2.5 V.

## Run

The operating point deck op.sp (OTA servoed to OUT = 1.55 V, buffer and clamp replica loads on IBBUF and IBCL) was run at tt, ss_cold and ff_hot. The gain figures come from the loop-gain deck broken at INM with 1.5 nA and 1.7 nA of hold current.
