.subckt crail_levelup IN OUT VDDD VDD VSS

* core side
xinvp in_bar IN VDDD VDDD sg13_lv_pmos w=1u l=0.25u ; longer than minimum against leakage at ff_hot
xinvn in_bar IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; shortest leaks least at ff_hot
xbufp in_buf in_bar VDDD VDDD sg13_lv_pmos w=1u l=0.25u ; drives one pull-down gate
xbufn in_buf in_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives one pull-down gate

* pull-downs
xdown latch_bar in_buf VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 ; 15 times the pull-up at ss, -40 C, 1.08 V, folded to halve the drain
xdown_bar latch in_bar VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 ; 15 times the pull-up at ss, -40 C, 1.08 V, folded to halve the drain

* cross-coupled pull-ups
xup latch_bar latch VDD VDD sg13_hv_pmos w=0.3u l=3u ; weak, so a 1.08 V pull-down wins at 3.6 V
xup_bar latch latch_bar VDD VDD sg13_hv_pmos w=0.3u l=3u ; weak, so a 1.08 V pull-down wins at 3.6 V

* start with the core supply off
* while vddd is low the stack pulls latch_bar up and out settles low, which keeps RST, the range
* bits and TESTEN deasserted until the sequencer has its supply. With vddd up the stack still
* conducts while in is high (about 17 nA at ff_hot), starved by the diode drop and the long gate.
xstart_diode start start VDD VDD sg13_hv_pmos w=0.3u l=20u ; one drop, two left 0.5 nA of pull at ss, -40 C, 3.0 V
xstart latch_bar VDDD start VDD sg13_hv_pmos w=0.3u l=80u ; long, since vddd can only partly turn it off
xstart_hold latch latch_bar VSS VSS sg13_hv_nmos w=0.3u l=0.6u ; small, it only holds latch low while vddd is off

* power-up bias
* left to itself the latch resolves high early in a fast pin supply ramp, long before the stack conducts.
* this gate couples latch_bar to vdd, so the latch resolves low from the start of the ramp.
xstart_cap VDD latch_bar VDD VDD sg13_hv_pmos w=2u l=2u ; four times the least area that held at every corner, for mismatch and wiring

* output
xdrivep drive latch VDD VDD sg13_hv_pmos w=0.3u l=1u ; weak, evens out the rise and fall delays
xdriven drive latch VSS VSS sg13_hv_nmos w=2u l=0.6u ; low threshold catches the slow latch rise early
xoutp OUT drive VDD VDD sg13_hv_pmos w=6u l=0.5u ; out to pin under 0.5 ns through 1 kohm and 400 fF at ss_cold
xoutn OUT drive VSS VSS sg13_hv_nmos w=3u l=0.6u ; out to pin under 0.5 ns through 1 kohm and 400 fF at ss_cold

.ends
