# Level shifter sizing at the ss_cold_hv crossing

crail_levelup takes a sequencer output from the 1.2 V core domain to a 3.3 V pin. Two sg13_lv inverters on VDDD make the complement and a buffered copy of IN. Each drives the gate of an sg13_hv NMOS pull-down, which only ever sees the core supply and so uses the shortest HV length (0.45 um). The pull-downs work against a cross-coupled HV PMOS pair on VDD, and the latch output reaches OUT through two HV inverters. A start stack of two HV PMOS holds the latch in the state with OUT low while VDDD is absent, and a PMOS gate from latch_bar to VDD makes the latch resolve that way during a fast pin supply ramp (crail_levelup-supply-ramp.md). Every HV gate that can reach VDD has L of at least 0.6 um (NMOS) or 0.5 um (PMOS). The kit's HV and LV subcircuits both compute as, ad, ps and pd when these are left at zero, and `show` on the folded pull-down gives as = 2.04 pm² and ad = 1.14 pm².

OUT settles low without a core supply because low is the deasserted level of every output (RST, B0 to B3, TESTEN), which leaves the bank's switches open and the test plate grounded until the sequencer runs.

The failures below were found with benches/levelup.sp run by hand through ngspice with the kit's corner sections, unless a signoff run is named.

## Pull-down margin at the crossing

The first cut had 2 um pull-downs and 0.3/1 um pull-ups. At ss, -40 C, 3.6 V pins and a 1.08 V core it switched, but with VDDD lowered to 0.90 V it stuck, with 28 uA flowing through the fighting pair. At 1.08 V the pull-down carried only 1.75 times the pull-up current (each device alone, drain at 1.8 V).

The cause is that a 1.08 V gate leaves the HV NMOS close to threshold at ss and -40 C. Its current falls steeply with gate drive, while the PMOS has the full 3.6 V, so a ratio under 2 keeps little more than 0.2 V of core supply in hand.

The pull-downs are now 6 um in two fingers, which shares the drain and halves its junction, and the pull-ups are 0.3/3 um. The ratio is 15, and the shifter switches at ss_cold_hv down to a 0.80 V core. The weaker pull-up slows the rising latch node. The first output inverter has a 2 um NMOS so that it sees the slow rise early, and with a 0.6/0.5 um PMOS this gave 3.53 ns rising and 1.99 ns falling delay (-3.1% duty distortion). A 0.3/1 um PMOS answers the fast fall later, and with the folded pull-downs the crossing gives 3.36 ns and 2.80 ns (-1.1%).

## Start with the core supply off

The start stack is a PMOS with its gate on VDDD, fed from VDD through diode-connected PMOS. A core supply of 1.08 V can never turn an HV PMOS off at 3.6 V, so the stack is starved rather than switched, and it still conducts while IN is high and latch_bar is held low. The first stack had two 0.3/4 um diodes and a 0.3/10 um gated device. Its current with the core supply up was under 7 nA at every corner, but with VDDD at 0 and 3.0 V pins at ss and -40 C it pulled only 0.46 nA. When the core supply was lost with IN high, OUT was still at 3.0 V 10 us later.

The cause is the three threshold drops of the stack, raised by body effect in the shared well, which take up nearly the whole 3.0 V supply at ss and -40 C.

The stack now has one 0.3/20 um diode and a 0.3/80 um gated device. It pulls 36 nA in that case (latch_bar at 0.5 V), and at ff_hot it draws about 17 nA while IN is high, the difference between the two states' pin supply currents at the operating point (19.0 and 1.8 nA). After the loss of the core supply at ss, -40 C and 3.0 V, OUT falls 0.2 us after VDDD reaches zero.

The supply ramp alone does not show the stack at work. With the stack removed, OUT still ended the ramp low at tt and ss_cold, because the latch falls that way from its asymmetric load, but it stayed at VDD after the loss of the core supply. The bench therefore also drops VDDD while IN is high and prints dropout_out_v.

## Static current reading

The bench first read the supply current from 0.5 us after an edge, which gave 41 nA at ss_cold_hv and 60 nA at ff_hot against 13.3 nA and 25.5 nA from an operating point. The gate of the 0.3/80 um start device holds about 0.1 pF of channel charge, which the starved stack takes some microseconds to settle. The bench now holds each state for 5 us and averages over the last 1 us, and agrees with the operating point.

## Results

From `signoff sim crossings/crossings.toml levelup --corner ss_cold_hv,tt,ss_cold,ff_hot --samples 0 -j 1 --out build/levelup_crossing` (also in doc/levelup_crossing.md). Delays run from 50% of IN to 50% of the pin behind 1 kohm and 400 fF. Duty distortion is the output high time less the input high time of a 20 MHz clock, over the period. Static current is from both supplies, in the worse of the two states.

| corner | rising delay | falling delay | duty distortion | OUT after the ramp | OUT after core loss | static current |
|---|---|---|---|---|---|---|
| ss_cold_hv (ss, -40 C, 3.6 V, 1.08 V) | 3.36 ns | 2.80 ns | -1.12% | 1.3 uV | 0.0 V | 13.3 nA |
| tt (3.3 V, 1.2 V, 27 C) | 3.71 ns | 3.03 ns | -1.36% | 1.5 uV | 0.0 V | 7.0 nA |
| ss_cold (3.0 V, 1.08 V, -40 C) | 3.93 ns | 3.13 ns | -1.61% | 1.1 uV | 0.0 V | 2.0 nA |
| ff_hot (3.6 V, 1.32 V, 125 C) | 3.79 ns | 3.32 ns | -0.93% | 2.5 uV | 0.5 uV | 25.5 nA |

At ss_cold_hv with the core supply lowered (`signoff sim crossings/crossings.toml levelup --corner ss_cold_hv --samples 0 -j 1 --at vddd=0.8,0.75 --out build/levelup_margin`), the shifter still switches at 0.80 V (8.01 ns rising, 7.20 ns falling) and sticks at 0.75 V, where the run fails on its measures.

The other crossings of crossings/crossings.toml (`signoff sim crossings/crossings.toml levelup --corner ss_hot,ff_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0 -j 1 --out build/levelup_other`) all switch and start low. The slowest is ss_hot (ss, 125 C, 3.0 V) with 5.88 ns rising, 4.80 ns falling and -2.16%. By hand, sf and fs at -40 C with 3.6 V pins and a 1.08 V core gave about 3.0 ns and 2.5 ns.

No mismatch samples have been run, and the cell has no layout yet.
