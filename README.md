# CRAIL

CRAIL is a capacitive transimpedance amplifier (CTIA) readout channel for the solar-blind GaN avalanche photodiodes of a hybrid ultraviolet imager, on the IHP SG13G2 process with its 3.3 V sg13_hv devices. It integrates the APD current linearly from 20 nA to 10 uA on a switched cap_cmim feedback bank of 0.3, 0.6, 1.2 and 2.4 pF, holds the integrating node with a replica-biased clamp under overload, injects a known test charge so that a tester can read the capacitance ratios, and drives a 2 pF column line. The supply is 3.0 to 3.6 V over -40 to 125 C.

```
             VDD                                 RST   B0..B3
              |                                   |      |
         +----+----+                    +---------+------+--------+
         |  clamp  |  replica-biased    |  bank 2/4/8/16 x 150 fF  |
         +----+----+  NMOS follower     |  range and reset switches|
              |                         +----+----------------+----+
 APD          |                              |                |
 I, 1 pF -Rs--+---------- IN ----------------+---(-)  OTA  ---+--- CTIA ---[buffer]--- COL, 2 pF
              |                        VREF -----(+)   IBIAS
         C_T ===  150 fF
              |
         [TG] --- VTEST (tester pin), TESTEN
```

The photocurrent leaves the integrating node IN, which the OTA holds at VREF (0.8 V), so the CTIA output ramps up from VREF at I/Cf. When an overload pulls IN down, an NMOS source follower from VDD catches it at about 0.25 V. Its gate is set by a diode-connected replica of itself at 2 uA whose source is lifted by an rppd resistor, so the clamp onset stays at a fixed node voltage while the threshold moves by 0.3 V over the corners. This clamp is what sets CRAIL apart from a fixed-gate limiter, which cannot both leak under 20 pA at ff and 125 C and source 20 uA within 1 V of VREF at ss and -40 C.

## Blocks

| subcircuit | file | content |
|---|---|---|
| crail_clamp | cells/crail_clamp.spice, layout/crail_clamp.py | clamp NMOS, its diode-connected replica on an rppd lift, gate bypass, and a switched twin of the replica that takes 3 uA of the steered bias in standby |
| crail_ota | cells/crail_ota.spice | PMOS-input folded cascode with a wide-swing cascode bias made from IBIAS, hands bias currents to the buffer and the clamp. In standby its bias gates sit on their rails and IBIAS is steered into the clamp replica |
| crail_bank | cells/crail_bank.spice | 30 cap_cmim units of 150 fF, range switches, plate-reset switches and their gating, reset switch |
| crail_core | cells/crail_core.spice, layout/crail_core.py | crail_ota and crail_bank, with the OTA input INM as a port of its own, drawn as one block |
| crail_buffer | cells/crail_buffer.spice, layout/crail_buffer.py | rail-to-rail class-AB unity-gain buffer with a common-source push-pull output, inverting input INN as a port of its own; the pair hand-over lies below VREF, so the NMOS pair follows over the whole swing. In standby it draws no current and its output devices hang from switched rails, so COL is released |
| crail_inject | cells/crail_inject.spice, layout/crail_inject.py | 150 fF test unit, transmission gate to VTEST, grounding NMOS |
| crail_channel | cells/crail_channel.spice, layout/crail_channel.py | the four blocks above the shifters, drawn with the IN bump pad. benches/channel.spi joins the drawn blocks in the same way for signoff/crail.toml, with the channel's extracted wiring as lumped loads on IN, CTIA and COL |
| crail_levelup | cells/crail_levelup.spice, layout/crail_levelup.py | level shifter from the 1.2 V core to a 3.3 V pin, sg13_lv input stage and sg13_hv cross-coupled latch, output low while the core supply is absent, also through a fast pin-supply ramp |
| crail_sequencer | rtl/crail_sequencer.sv | reset and integration periods in clock cycles, serial settings register, the four-frame test mode with two SAMPLE strobes in each frame, standby with its 5 us wake before release, and correlated double sampling in normal frames |
| crail_channel_model | model/crail_channel_model.sv | real-number model of the channel with its EN input, with parameters written by the model bench at each corner |

The datasheet, with the pins, operating conditions, results, curves, sequencer timing and the tester's procedure, is doc/datasheet.md. The sequencer is described in doc/sequencer.md and its implementation through the OpenROAD flow in doc/flow.md.

## Layout

Every block of the channel and the channel itself are drawn by a short KLayout script of their own (layout/crail_*.py) with the kit's PCells, placed and wired by coordinates. The scripts share one small set of drawing helpers in layout/draw.py (rectangles, cuts, vias, wires, devices with their gate buses and source and drain tracks, taps and labels), all in micrometres, and each block script has a function that draws the block into a given cell, which layout/crail_channel.py calls. `make layout` runs every script into build/layout/, `make rules` measures LU.b and the wide-line spacing on every GDS, and `make layout-png` writes the pictures below (scripts/plot_layout.py).

| block | size | area (signoff) | extracted wiring | LU.b, largest distance to a tie |
|---|---|---|---|---|
| crail_channel | 350.37 x 255.98 um | 89,688 um2 | 1757 fF | 18.28 um |
| crail_core | 199.40 x 169.33 um | 33,764 um2 | 730 fF | 18.28 um |
| crail_buffer | 135.02 x 136.74 um | 18,463 um2 | 702 fF | 11.0 um |
| crail_clamp | 54.20 x 72.86 um | 3,949 um2 | 171 fF | 12.76 um |
| crail_inject | 30.90 x 31.00 um | 958 um2 | 20 fF | 2.95 um |
| crail_levelup | 94.80 x 15.50 um | 1,469 um2 | 45 fF | 3.6 um |

Areas and wiring come from `signoff run` on each block's own configuration and the distances from `make rules`, which finds no violation on any block, in the clean-clone run named under Results. Each block's configuration passes DRC and LVS.

### Channel

![crail_channel layout](doc/crail_channel_layout.png)

crail_channel places the core at its origin, the buffer east of it behind a 10 um alley, the clamp under the OTA, and the injector and the IN bump pad in the notch under the west half of the bank. The bump pad is the kit's bondpad PCell, a 30 um flip-chip octagon on TopMetal2 and TopMetal1 with no device under it. IN runs from the pad on Metal3 west and south of the core to the core's IN and INM, the clamp and the injector, and never beside or over CTIA or COL. CTIA leaves the core's OUT on Metal5 through the gap between the OTA and the bank and runs straight onto the buffer's input, and COL leaves the buffer on Metal5 to the east edge.

| net | whole channel | inside the blocks | channel's own wiring |
|---|---|---|---|
| IN | 69.6 fF | 36.9 fF | 32.8 fF (the pad about 12 fF) |
| CTIA | 166.9 fF | 160.1 fF | 6.8 fF |
| COL | 78.8 fF | 66.0 fF | 12.9 fF |
| IN to CTIA, IN to COL | 0.074 fF, 0 fF | 0.074 fF, 0 fF | none |

The whole-channel figures are the sums of the extracted capacitors on each net, printed by the wiring bench of signoff/channel.toml (measure/wiring.py), and the block figures the same sums in each block's extraction. The channel's own wiring is the lumped load of benches/channel.spi, through which signoff/crail.toml joins the drawn blocks.

### Core

![crail_core layout](doc/crail_core_layout.png)

The bank sits above the OTA. Its 30 units stand in a 4 x 8 array with two dummy sites and a ring of dummy units, every capacitor point-symmetric about the centre and C2 and C3 interleaved in every row. No VSS metal runs over, under or beside OUT. The bottom plates are joined on Metal5, every dummy has both plates on VSS, and the X buses are kept apart by spacing rather than shields, C0 and C1 in channels of their own. The range switches sit on the IN side (west), the plate-reset switches, their NOR gating and the reset switch on the east, and the C0 switches north of the array. The OTA has its input pair in ABBA order with end dummies on the tail, interdigitated fold sinks and an interdigitated load mirror, and its standby switches east of the tail source. Every dummy has all its terminals on one net, so LVS drops it.

| figure | value |
|---|---|
| size | 199.40 x 169.33 um |
| area (crail_core.area_um2) | 33,764 um2 |
| extracted wiring capacitance (crail_core.wiring_fF) | 730 fF |
| load on OUT and on IN, no range selected, tt | 238.8 fF and 28.7 fF extracted (300 fF and 60 fF allowed) |
| X0 / X1 / X2 / X3 to VSS, tt | 12.2 / 23.0 / 43.0 / 57.2 fF (5 % of each capacitor allowed) |
| capacitance between IN and OUT, 0.3 / 0.6 / 1.2 / 2.4 pF range, tt | 308.3 / 616.6 / 1238.2 / 2461.2 fF extracted, 303.3 / 606.5 / 1212.9 / 2425.7 fF schematic |
| largest distance from N+ to a substrate tie (LU.b, 20 um) | 18.28 um |
| closest space beside a wide line, Metal3 (0.24 um) | 0.40 um, no other wide line with a neighbour within twice its rule |

The figures come from `signoff run signoff/core.toml` (area, wiring, DRC clean, LVS match), the core bench at tt (the loads and capacitances) and `make rules` (LU.b and spacing), all in the clean-clone run named under Results. The unshielded buses couple about 1 fF more into C1 than the shielded first drawing did, which moves gain_typ from 1.97 % to 2.56 %.

### Other blocks

![crail_buffer layout](doc/crail_buffer_layout.png)

crail_buffer stands in rows from the bottom: the NMOS side (standby switches, bias, fold sinks, the NMOS pair in A B A order with end dummies, fold cascodes, XMNO and XFN with the stacks that copy them beside them), the PMOS pair in A B A B A order with end dummies beside the NMOS rows so that every fold node runs in one short track, the PMOS side with XMPO in a well of its own on rail_p and the stack replica in another on rail_sp, the source resistors in pairs, and the two Miller branches side by side beside the output row. The fold mirrors are interdigitated. Each net that leaves its row rises to a short Metal4 spine where its pins overlap, and no two signal tracks run side by side (doc/notes/crail_buffer-layout-track-coupling.md). The drawn buffer keeps 65.4 degrees of margin at ff_hot, 5 to 8 degrees under its schematic.

![crail_clamp layout](doc/crail_clamp_layout.png)

crail_clamp has the clamp, its replica and the standby twin side by side with the same 8 x 2 um fingers in one orientation, the seven rppd lift units alike in one row under them with the replica's unit in the middle, and the 1.4 pF bypass above. IN is the clamp's middle strip alone and leaves on the west, 1.8 fF of wiring in all.

![crail_inject layout](doc/crail_inject_layout.png)

crail_inject has its test unit strapped exactly as a bank unit, its top plate (IN) on TopMetal1 and its bottom plate on the switches' side.

![crail_levelup layout](doc/crail_levelup_layout.png)

crail_levelup has the thin core-side inverters in a VDDD well outside the thick-oxide marker, the two pull-downs and the two latch PMOS each alike and side by side, and the capacitor that sets the latch low at power-up in the pull-up row.

