# crail_ota bias mirror error

## What was seen

In the first operating point at tt, with every NMOS mirror drawn from the same 2.5 µm by 2 µm unit as the IBIAS diode, IBBUF sank 5.34 µA (6.8% high) and IBCL sourced 2.14 µA (7% high). The input pair tail carried 38.5 µA instead of 36 µA. The same errors appeared at ss_cold (5.28 µA, 2.11 µA) and ff_hot (5.37 µA, 2.17 µA), which is most of the 10% allowed before any mismatch.

## Cause

The IBIAS diode sits at about 0.8 V, but the IBBUF drain sits about 1 V below VDD (2.5 V at tt) and the drain of the NMOS unit that feeds the PMOS reference sits at 2.4 V. The extra 1.6 to 1.7 V of drain voltage raises their current by about 6% through channel-length modulation. The PMOS reference then passes the error on to the tail and to IBCL.

## Fix

XNBUF was narrowed from 5 µm to 4.7 µm and XNTAIL from 2.5 µm to 2.35 µm, both at the same length. IBBUF is now 5.03 µA at tt, 4.98 µA at ss_cold and 5.05 µA at ff_hot, and IBCL is 2.02, 2.00 and 2.04 µA. The tail is 36.3 µA at tt. Over ten tt mismatch seeds IBBUF stayed within 4.96 to 5.20 µA and IBCL within 1.87 to 2.16 µA.

## Run

The operating point deck op.sp was run at tt, ss_cold and ff_hot, and again with the tt mismatch models at seeds 1 to 10.
