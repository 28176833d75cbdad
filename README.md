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
| extracted wiring capacitance (crail_core.wiring_fF) | 714 fF |
| load on OUT and on IN, no range selected, tt | 235.9 fF and 28.6 fF extracted (300 fF and 60 fF allowed) |
| X0 / X1 / X2 / X3 to VSS, tt | 11.9 / 22.7 / 42.5 / 56.1 fF (5 % of each capacitor allowed) |
| capacitance between IN and OUT, 0.3 / 0.6 / 1.2 / 2.4 pF range, tt | 300.2 / 600.1 / 1205.1 / 2396.2 fF extracted, with units drawn 9.88 um square |
| largest distance from N+ to a substrate tie (LU.b, 20 um) | 18.28 um |
| closest space beside a wide line, Metal3 (0.24 um) | 0.40 um, no other wide line with a neighbour within twice its rule |

The figures come from `signoff run signoff/core.toml` (area, wiring, DRC clean, LVS match), the core bench at tt (the loads and capacitances) and `make rules` (LU.b and spacing), all in the clean-clone run named under Results. The bank units are drawn 9.88 um square, so that the extracted C1 lies at 600.1 fF. At 10 um the kit's MIM cell puts its TopMetal1 edge over the bottom plate and the model adds its perimeter term, which with the wiring made every range 2.6 to 2.8 % large (doc/notes/crail_bank-gain-centring.md). The extracted ranges at ss_cold and ff_hot are 329.4 / 658.5 / 1321.9 / 2629.9 fF and 271.0 / 541.7 / 1088.3 / 2162.7 fF, from the core bench of the same run.

### Other blocks

![crail_buffer layout](doc/crail_buffer_layout.png)

crail_buffer stands in rows from the bottom: the NMOS side (standby switches, bias, fold sinks, the NMOS pair in A B A order with end dummies, fold cascodes, XMNO and XFN with the stacks that copy them beside them), the PMOS pair in A B A B A order with end dummies beside the NMOS rows so that every fold node runs in one short track, the PMOS side with XMPO in a well of its own on rail_p and the stack replica in another on rail_sp, the source resistors in pairs, and the two Miller branches side by side beside the output row. The fold mirrors are interdigitated. Each net that leaves its row rises to a short Metal4 spine where its pins overlap, and no two signal tracks run side by side (doc/notes/crail_buffer-layout-track-coupling.md). The drawn buffer keeps 65.4 degrees of margin at ff_hot, 5 to 8 degrees under its schematic.

![crail_clamp layout](doc/crail_clamp_layout.png)

crail_clamp has the clamp, its replica and the standby twin side by side with the same 8 x 2 um fingers in one orientation, the seven rppd lift units alike in one row under them with the replica's unit in the middle, and the 1.4 pF bypass above. IN is the clamp's middle strip alone and leaves on the west, 1.8 fF of wiring in all.

![crail_inject layout](doc/crail_inject_layout.png)

crail_inject has its test unit strapped exactly as a bank unit, its top plate (IN) on TopMetal1 and its bottom plate on the switches' side.

![crail_levelup layout](doc/crail_levelup_layout.png)

crail_levelup has the thin core-side inverters in a VDDD well outside the thick-oxide marker, the two pull-downs and the two latch PMOS each alike and side by side, and the capacitor that sets the latch low at power-up in the pull-up row.

## Ports of crail_channel

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | analog supply, ground and substrate |
| VREF | input | 0.8 V | integrating-node reference |
| IBIAS | input | 5 uA into the pin | master bias current |
| IN | input | VREF | APD cathode bump |
| COL | output | VREF to VREF + 1.5 V | column line, 2 pF |
| RST | input | 0 or VDD, active high | reset, 1 us or more |
| B0 to B3 | input | 0 or VDD | 0.3, 0.6, 1.2 and 2.4 pF, changed only while RST is high |
| TESTEN, VTEST | input | 0 or VDD, 0 to 2.0 V | test capacitor enable and tester pin |
| EN | input | 0 or VDD, active high | operation when high, standby when low |

## Differential channel

```
          clamp, test unit      bank S (INS to OUTS)
            |                +----------||----------+
 APD S -----+---- INS -------+--(-)              (+)-+-- OUTS --[buffer]-- COLP, 2 pF
                                  crail_ota_fd
 APD R -----+---- INR -------+--(-)              (+)-+-- OUTR --[buffer]-- COLN, 2 pF
 (blind)    |                +----------||----------+
          clamp, idle unit      bank R (INR to OUTR)
                     input common mode held at VREF
```

crail_diff_channel integrates the signal APD's current against a blind APD of the same array, masked from light and on the same anode. Both inputs are held at VREF, so the blind APD's dark current, VREF noise and supply steps reach both outputs alike and leave the difference COLP - COLN. Each side of the fully differential folded cascode is an inverting integrator with its own bank, driven by the same range and reset bits. A common-mode loop senses the pair's tail against a replica of one pair finger whose gate sits on VREF, and sets a part of both PMOS loads, so the inputs' common mode stays at VREF and the outputs' common mode moves with the signal. The controlled part of each load is at most five times the 2.5 uA tail of the sense pair, so a load never passes its 29 uA fold sink, and an overload on one input cannot lift the other output. The INR side carries a second test unit that never steps, so both inputs carry the same capacitance. The OUTS buffer runs from three quarters of the single-ended buffer's reference and the OUTR buffer, which carries only common and slow signals, from a quarter. In standby the pin current is shared by both clamp replicas and a half replica, so each replica keeps 2 uA.

| subcircuit | file | content |
|---|---|---|
| crail_ota_fd | cells/crail_ota_fd.spice | fully differential PMOS-input folded cascode with cascoded bias branches and tail, the input common-mode loop with its bounded load control, buffer and clamp bias, standby |
| crail_diff_core | cells/crail_diff_core.spice | crail_ota_fd and two crail_bank, OTA inputs INMS and INMR as ports of their own, estimated wire loads from the drawn single-ended core |
| crail_diff_channel | cells/crail_diff_channel.spice | the core, a crail_clamp on each input with its twin off, crail_buffer on each output, crail_inject on INS and an idle one on INR, wire loads from the drawn single-ended channel |

crail_ota_fd and the two banks are simulated from their schematics with estimated wire loads, and the clamps, buffers, test units and level shifters from their extracted layouts.

| port | direction | function |
|---|---|---|
| INS, INR | input | signal and blind APD bumps, held at VREF |
| COLP, COLN | output | column pair, 2 pF each, COLP follows OUTS |
| VREF, IBIAS, RST, B0 to B3, TESTEN, VTEST, EN, VDD, VSS | | as for crail_channel |

## Results

The figures below are from `make test` at commit 7355946, run by .ci/run in a clean clone beside ../shared with an empty HOME, in 23.1 minutes on 8 cores, which ran `signoff run` on every configuration in signoff/. signoff/crail.toml took 1258 s on five threads and signoff/diff.toml 1353 s on three, beside the block configurations one after another on two (764 s in all), and the run summed 183.3 core-minutes of bench time (`scripts/bench_time.py`), 98.6 of them in signoff/crail.toml and 66.6 in signoff/diff.toml. Each configuration ended SIGNOFF PASS, with every planted fault caught. The tables were written by `python3 scripts/results_table.py CONFIG build/signoff/NAME` from that run's reports (with `--transistors` naming what the block rows ran on). In signoff/crail.toml every block of the channel is simulated from its own extracted layout (C-only, flat), joined by benches/channel.spi with the channel's own extracted wiring as lumped loads ("transistors, blocks extracted", which signoff calls configured). signoff/channel.toml simulates the whole extracted channel, the wiring between its blocks included, and signoff/diff.toml the differential channel with crail_ota_fd and its banks from their schematics and the other blocks extracted. The channel and sequence benches run crail_sequencer in Icarus inside ngspice, through XSPICE bridges at the 1.2 V core level and crail_levelup, at every corner. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, MIM and resistors wcs) and ff_hot (3.6 V, 125 C, bcs), with ten fixed-seed mismatch samples at tt where a row asks for them, and at all three corners for the buffer margin. Rows marked vdd=3.0 run at 3.0 V at each corner. The logic and flow rows run once and are listed at tt.

The commits after 7355946 change documents and comments only. The curves and the column ramp below are from the clean-clone run of 39e5e7e, before the bank units were centred, and were not redrawn.

### The channel, signoff/crail.toml

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| whole channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 0.120314 | % | tt |  | met | transistors, blocks extracted |
| whole channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 10.9283 | % | ff_hot | 0.12031 to 10.928 | met | transistors, blocks extracted |
| slope per unit current from 20 nA to 10 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.364362 | % | ff_hot vdd=3.0 | 0.26184 to 0.36436 | met | transistors, blocks extracted |
| integrating node change between 10% and 90% of the 1.5 V swing, worst current | at most 3 | 0.279877 | mV | ff_hot vdd=3.0 | 0.15432 to 0.27988 | met | transistors, blocks extracted |
| input-referred, 10 kHz to 1 MHz, 0.3 pF, .noise estimate without reset kT/C and APD shot noise | at most 400 | 207.628 | e- rms | tt |  | met | transistors, blocks extracted |
| test-mode capacitance ratio to 2.4 pF against constant-current integration, worst range | at most 1 | 0.313975 | % | ff_hot | 0.21803 to 0.31398 | met | transistors, blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.513101 | % | tt sample 2 | 0.099399 to 0.5131 | met | transistors, blocks extracted |
| integrating node distance from the reference level under a 20 uA, 5 us overload | at most 1 | 0.735962 | V | ff_hot | 0.66376 to 0.73596 | met | transistors, blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.72078 | V | tt sample 1 | 0.68083 to 0.72078 | met | transistors, blocks extracted |
| slope error from 1 us after reset release, after the overload | at most 1 | 7.18528e-05 | % | ff_hot | 8.0219e-06 to 7.1853e-05 | met | transistors, blocks extracted |
| supply power at 3.3 V | at most 500 | 414.276 | uW | tt |  | met | transistors, blocks extracted |
| real-number model against transistors, slope at 1 uA on 0.6 pF | at most 2 | 0.153536 | % | ff_hot | 0.12291 to 0.15354 | met | model against transistors, blocks extracted |
| CTIA loop phase margin, worst of reset, 0.3 pF and all four capacitors | at least 60 | 68.002 | deg | ff_hot | 68.002 to 70.657 | met | transistors, blocks extracted |
| column buffer phase margin into the 2 pF column line | at least 60 | 66.6154 | deg | ff_hot | 66.615 to 78.53 | met | transistors, blocks extracted |
| self-checking sequencer bench around the channel model | at most 0 | 0 |  | tt |  | met | RTL in Icarus, model |
| Icarus reset test, unknown outputs after reset | at most 0 | 0 |  | tt |  | met | RTL in Icarus, model |
| stock OpenROAD flow, routed sequencer | at most 0 | 0 |  | tt |  | met | routed netlist, OpenSTA |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 36.0439 | ns | tt |  | met | routed netlist, OpenSTA |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.0893 | ns | tt |  | met | routed netlist, OpenSTA |
| noise_stretch | at most 250 | 207.628 | e- rms | tt |  | met (stretch) | transistors, blocks extracted |
| slope per unit current at 20 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.521108 | % | tt vdd=3.0 | 0.33142 to 0.52111 | met (stretch) | transistors, blocks extracted |
| test mode run by the sequencer through the level shifters, step ratios to 2.4 pF against the unit counts | at most 1 | 0.649947 | % | ff_hot | 0.53971 to 0.64995 | met | transistors, blocks extracted |
| supply power with EN low, IBIAS drawn from VDD and 300 pA of dark current | at most 25 | 16.511 | uW | tt |  | met | transistors, blocks extracted |
| integrating node below VREF with EN low, under 300 pA of dark current and under 20 uA for 5 us | at most 1 | 0.742933 | V | ff_hot | 0.66478 to 0.74293 | met | transistors, blocks extracted |
| current into or out of COL with EN low, column held at 0, 0.8, 2.3 V and VDD | at most 1 | 0.47371 | nA | ff_hot | 0.1499 to 0.47371 | met | transistors, blocks extracted |
| column slope at 1 uA on 0.6 pF in the first frame after EN rises, 5 us before release, against the next frame | at most 1 | 4.51015e-05 | % | ss_cold | 1.8069e-05 to 4.5102e-05 | met | transistors, blocks extracted |
| column buffer phase margin into the 2 pF column line, under mismatch at each corner, 10 mismatch samples | at least 60 | 61.9218 | deg | ff_hot sample 7 | 61.922 to 82.349 | met | transistors, blocks extracted |
| slope per unit current from 20 nA to 10 uA against its value at 1 uA, under mismatch, 10 mismatch samples | at most 1 | 0.331062 | % | tt vdd=3.0 sample 8 | 0.27263 to 0.33106 | met | transistors, blocks extracted |
| real-number model against transistors, integrating node change at 10 uA on 2.4 pF | at most 0.3 | 0.0639519 | mV | ss_cold | 0.04469 to 0.063952 | met | model against transistors, blocks extracted |
| real-number model against transistors, slope at 10 uA on 2.4 pF over 2.15 to 2.30 V | at most 0.5 | 0.214526 | % | ff_hot | 0.14502 to 0.21453 | met | model against transistors, blocks extracted |
| real-number model alone, slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 0.0429647 | % | tt |  | met | model alone, parameters from the extracted blocks |
| supply power at 3.3 V, with 10 percent of margin under the specification's 500 uW | at most 450 | 414.276 | uW | tt |  | met | transistors, blocks extracted |
| supply power at each corner's supply, printed; the specification bounds it at typical alone | at most 500 | 475.06 | uW | ff_hot | 353.72 to 475.06 | met (stretch) | transistors, blocks extracted |

Every binding row and every project row is met, and both stretch rows are met (207.6 e- of noise, 0.33 to 0.52 % at 20 uA). With the bank units drawn 9.88 um square, gain_typ reads 0.12 % at tt, against 2.57 % with 10 um units. signoff/pending lists the CTIA loop crossing budget below, the targets of the differential channel that are missed (its loop crossing on 0.3 pF, its power aim and its bench time) and the photon-counting mode, which is not built yet. The buffer's margin under mismatch is the row with the least room: 61.9 degrees in its worst sample at ff_hot against 68.96 degrees on the schematic buffer, because the drawn buffer's fold nodes and output gates carry 5 to 8 degrees of margin away (doc/notes/crail_buffer-layout-track-coupling.md). In the mismatch samples of the stability bench only the buffer loop runs, at its lowest, middle and highest level, because only its row has samples and its margin falls steadily with the level.

### The drawn channel, signoff/channel.toml

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| whole extracted channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 0.120377 | % | tt |  | met | whole channel extracted |
| whole extracted channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 10.9284 | % | ff_hot | 0.12038 to 10.928 | met | whole channel extracted |
| whole extracted channel, slope per unit current from 20 nA to 10 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.364325 | % | ff_hot vdd=3.0 | 0.26218 to 0.36433 | met | whole channel extracted |
| whole extracted channel, integrating node change between 10% and 90% of the 1.5 V swing, worst current | at most 3 | 0.279102 | mV | ff_hot vdd=3.0 | 0.1543 to 0.2791 | met | whole channel extracted |
| whole extracted channel, integrating node distance from the reference level under a 20 uA, 5 us overload | at most 1 | 0.735968 | V | ff_hot | 0.66377 to 0.73597 | met | whole channel extracted |
| whole extracted channel, slope error from 1 us after reset release, after the overload | at most 1 | 7.06935e-05 | % | ff_hot | 9.4034e-06 to 7.0694e-05 | met | whole channel extracted |

DRC clean and LVS match on the whole channel, area 89,688 um2. Every row agrees with the same row of signoff/crail.toml within 0.01 %, 0.001 mV and 0.001 V, so the wiring between the blocks, which the leaves of signoff/crail.toml see only as lumped loads, moves no figure.

### The differential channel, signoff/diff.toml

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| whole differential channel, slope of COLP - COLN per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 1.45095 | % | tt |  | met | transistors, OTA and banks schematic, other blocks extracted |
| whole differential channel, slope of COLP - COLN per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 12.4995 | % | ff_hot | 1.4509 to 12.499 | met | transistors, OTA and banks schematic, other blocks extracted |
| differential slope per unit current from 20 nA to 10 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.669252 | % | ff_hot vdd=3.0 | 0.43972 to 0.66925 | met | transistors, OTA and banks schematic, other blocks extracted |
| change of INS and of INR between 10% and 90% of the 1.5 V swing, worst input and current | at most 3 | 0.611095 | mV | ss_cold vdd=3.0 | 0.40304 to 0.6111 | met | transistors, OTA and banks schematic, other blocks extracted |
| differential, input-referred at INS, 10 kHz to 1 MHz, 0.3 pF, .noise estimate without reset kT/C and APD shot noise | at most 400 | 250.496 | e- rms | tt |  | met | transistors, OTA and banks schematic, other blocks extracted |
| test-mode capacitance ratio to 2.4 pF against constant-current integration, worst range, read differentially | at most 1 | 0.400077 | % | ss_cold | 0.34484 to 0.40008 | met | transistors, OTA and banks schematic, other blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.4066 | % | tt sample 8 | 0.2642 to 0.4066 | met | transistors, OTA and banks schematic, other blocks extracted |
| distance of INS and of INR from the reference level under a 20 uA, 5 us overload on either input, 0.3 and 2.4 pF, worst case | at most 1 | 0.742537 | V | ff_hot | 0.69827 to 0.74254 | met | transistors, OTA and banks schematic, other blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.716343 | V | tt sample 4 | 0.67962 to 0.71634 | met | transistors, OTA and banks schematic, other blocks extracted |
| differential slope error from 1 us after reset release, after the overload | at most 1 | 0.00015384 | % | ff_hot | 9.7167e-05 to 0.00015384 | met | transistors, OTA and banks schematic, other blocks extracted |
| supply power at 3.3 V | at most 500 | 465.284 | uW | tt |  | met | transistors, OTA and banks schematic, other blocks extracted |
| differential CTIA loop phase margin, worst of reset, 0.3 pF and all four capacitors | at least 60 | 78.285 | deg | ss_cold | 78.285 to 78.686 | met | transistors, OTA and banks schematic, other blocks extracted |
| input common-mode loop phase margin, worst of reset, 0.3 pF and all four capacitors | at least 60 | 66.5686 | deg | ff_hot | 66.569 to 68.538 | met | transistors, OTA and banks schematic, other blocks extracted |
| column buffer phase margin into the 2 pF column line, worst of both buffers | at least 60 | 63.5776 | deg | ff_hot | 63.578 to 71.307 | met | transistors, OTA and banks schematic, other blocks extracted |
| both outputs from a supply ramp with RST high, started at either rail: distance from their settled level 5 us after the supply reaches its minimum | at most 10 | 0.0004 | mV | ss_cold | 0.0003 to 0.0004 | met | transistors, OTA and banks schematic, other blocks extracted |
| noise_stretch | at most 250 | 250.496 | e- rms | tt |  | missed (stretch) | transistors, OTA and banks schematic, other blocks extracted |
| change of OUTS - OUTR under a 10 mV VREF step on 0.3 pF, against the change of the single-ended channel's OUT in the same run | at most 1 | 1.052e-05 | % | ff_hot | 2.879e-06 to 1.052e-05 | met | transistors, OTA and banks schematic, other blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.121062 | % | tt sample 1 | 0.014156 to 0.12106 | met | transistors, OTA and banks schematic, other blocks extracted |
| change of OUTS - OUTR under a 10 mV VDD step on 0.3 pF, against the change of the single-ended channel's OUT in the same run | at most 1 | 0.0335444 | % | tt | 0.0065894 to 0.033544 | met | transistors, OTA and banks schematic, other blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.271605 | % | tt sample 3 | 0.0079365 to 0.2716 | met | transistors, OTA and banks schematic, other blocks extracted |
| change of COLP - COLN under 5 nA on both inputs for 100 us on 0.6 pF, against the smaller of the two column ramps | at most 1 | 0.00334514 | % | ff_hot | 0.00059924 to 0.0033451 | met | transistors, OTA and banks schematic, other blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.242345 | % | tt sample 2 | 0.010098 to 0.24235 | met | transistors, OTA and banks schematic, other blocks extracted |
| supply power with EN low, IBIAS drawn from VDD and 300 pA of dark current on both inputs | at most 25 | 16.5112 | uW | tt |  | met | transistors, OTA and banks schematic, other blocks extracted |
| INS and INR below VREF with EN low, under 300 pA of dark current and under 20 uA for 5 us on each | at most 1 | 0.740778 | V | ff_hot | 0.66302 to 0.74078 | met | transistors, OTA and banks schematic, other blocks extracted |
| current into or out of COLP and COLN with EN low, columns held at 0, 0.8, 2.3 V and VDD | at most 1 | 0.47371 | nA | ff_hot | 0.1499 to 0.47371 | met | transistors, OTA and banks schematic, other blocks extracted |
| test mode run by the sequencer through the level shifters, differential step ratios to 2.4 pF against the unit counts | at most 1 | 0.387522 | % | ff_hot | 0.12498 to 0.38752 | met | transistors, OTA and banks schematic, other blocks extracted |
| slew of the OUTS buffer into its 2 pF, slowest of four steps, against the 4.2 V/us of 10 uA on 2.4 pF; the lag change of both buffers and the OUTR buffer's slew are printed | at least 4.2 | 7.94299 | V/us | ff_hot | 7.943 to 8.5771 | met | transistors, OTA and banks schematic, other blocks extracted |

Every locked row and every project row is met. The stretch noise row misses by half an electron (250.5 e- against 250), because the OUTR buffer and the wider pair add to the single-ended 207.6 e-. Under 20 uA on INS, OUTR falls and INR stays within 0.42 V of VREF at every corner; under 20 uA on INR, OUTR runs to the top of its swing as OUT does in the single-ended channel. The planted fault (tests/faults/diff_buffer_reference_full.patch, the OUTR buffer's reference drawn as a full unit) was caught by the power row in the same run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| differential loop crossover in reset / on 0.3 pF / on 2.4 pF (MHz) | 27.3 / 13.8 / 24.8 | 26.6 / 13.7 / 24.2 | 22.5 / 11.1 / 20.3 |
| common-mode loop crossover in reset / on 0.3 pF / on 2.4 pF (MHz) | 4.77 / 2.38 / 4.21 | 4.40 / 2.23 / 3.90 | 4.20 / 2.05 / 3.69 |
| lowest V(INR) / lowest V(OUTR) under 20 uA on INS, 2.4 pF (V) | 0.410 / 0.194 | 0.381 / 0.168 | 0.433 / 0.215 |
| lowest V(INR) under 20 uA on INR, 2.4 pF / 0.3 pF (V) | 0.104 / 0.102 | 0.079 / 0.076 | 0.060 / 0.058 |
| single-ended OUT per 10 mV on VREF / on VDD, 0.3 pF (mV) | 51.44 / -0.025 | 48.31 / -0.025 | 55.23 / -0.016 |
| test-mode steps with the sequencer under 50 nA of light, C0 / C1 / C2 / C3 (mV) | 1143.6 / 569.9 / 285.2 / 142.6 | 1130.1 / 565.4 / 283.0 / 141.4 | 1150.7 / 577.5 / 288.1 / 144.4 |

The differential loop crosses under the 15 MHz planned on 0.3 pF at every corner on the schematic core with 240 fF estimated on each output, and the common-mode loop crosses at 19 % or less of it. The slew bench of the same run gave the OUTS buffer 7.9 to 8.6 V/us of slew and 5.6 to 8.1 mV of lag change over 0.95 to 2.3 V at 4.2 V/us, and the OUTR buffer 0.9 to 1.1 V/us, because it is built for common and slow signals. The OUTS buffer's lag change at ss_cold, 8.1 mV, is over the 8 mV planned, and the linearity row holds with it (0.67 % at worst).

### The blocks alone

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| extracted core alone, output slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 10.7729 | % | ff_hot | 0.0054743 to 10.773 | met | crail_core extracted alone |
| phase margin of the column buffer as a follower into 2 pF plus 13 fF of wire, worst of 0.95, 1.55 and 2.3 V | at least 60 | 65.4261 | deg | ff_hot | 65.426 to 75.836 | met | crail_buffer extracted alone |
| phase margin of the column buffer as a follower into 2 pF, in every one of ten fixed-seed mismatch samples, 10 mismatch samples | at least 60 | 63.1829 | deg | ff_hot sample 4 | 63.183 to 77.978 | met | crail_buffer extracted alone |
| VREF minus the lowest input level under a 20 uA, 5 us overload from the APD model, EN high, 2 uA into IBCL | at most 1 | 0.744658 | V | ff_hot | 0.66616 to 0.74466 | met | crail_clamp extracted alone |
| extracted injector alone, test charge per volt at VTEST 2.0 V, within 15 percent of the 150 fF unit | 127.5 to 172.5 | 166.9 | fF | ss_cold | 136.47 to 166.9 | met | crail_inject extracted alone |
| extracted shifter alone, 50 % of IN to 50 % of the pin behind 1 kohm and 400 fF, worse of rise and fall, 20 MHz clock with 1 ns edges | at most 10 | 4.54331 | ns | ss_cold | 4.2362 to 4.5433 | met | crail_levelup extracted alone |
| extracted shifter alone, highest OUT or pin with the core supply absent while the pin supply ramps from 0 in 2 us and in 100 us, worse of the two | at most 0.3 | 0.0234817 | V | ff_hot | 0.0097693 to 0.023482 | met | crail_levelup extracted alone |

Each block's configuration passes DRC and LVS. signoff's fault check caught every planted fault in the same run (the differential fault is in signoff/diff.toml, below):

| fault | patch | caught by |
|---|---|---|
| clamp gate on the replica's source, in the clamp schematic and its layout script | tests/faults/clamp_gate_on_source.patch | overload_clamp |
| C1 built from three units in the bank schematic and the layout script | tests/faults/bank_c1_three_units.patch | gain_typ, and model_gain_typ (the model's own slope) |
| one C1 unit wired to the C2 plate | tests/faults/bank_unit_on_c2_plate.patch | LVS of crail_core |
| test mode skips the third capacitor | tests/faults/test_mode_skips_c2.patch | sequencer_bench |
| OUTR buffer reference drawn as a full single-ended unit in crail_ota_fd | tests/faults/diff_buffer_reference_full.patch | power of signoff/diff.toml (567 uW at tt in a run of the power bench on the patched cell) |

Other figures of the same run, printed by the benches of signoff/crail.toml and not rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply power (uW, at the corner's supply) | 414.3 | 353.7 | 475.1 |
| CTIA loop crossover on 0.3 pF / 2.4 pF (MHz) | 13.91 / 23.57 | 16.12 / 26.56 | 11.08 / 19.13 |
| buffer lag change over 0.95 to 2.3 V at 4.2 V/us (mV) | 3.78 | 4.71 | 4.33 |
| buffer slew, steepest (V/us) | 11.8 | 12.1 | 11.0 |
| 1 uA ramp, largest distance from a straight line over 0.95 to 2.3 V (mV, 3.0 V) | 0.061 | 0.068 | 0.123 |
| 10 uA ramp, the same (mV, 3.0 V) | 0.41 | 0.97 | 0.90 |
| 10 uA slope error with the current switched on at release (%, 3.0 V) | 0.283 | 0.250 | 0.352 |
| standby supply power (uW, IBIAS from VDD) | 16.5 | 15.0 | 18.0 |
| IN below VREF in standby, 300 pA dark / 20 uA overload (V) | 0.296 / 0.699 | 0.323 / 0.665 | 0.248 / 0.743 |
| COL leakage in standby, worst of 0, 0.8, 2.3 V and VDD (nA) | 0.179 | 0.150 | 0.474 |
| test-mode column steps with the sequencer, C0 / C1 / C2 / C3 (mV) | 1016.4 / 508.6 / 253.3 / 127.4 | 1017.1 / 508.9 / 253.6 / 127.5 | 1015.6 / 508.2 / 253.0 / 127.3 |
| largest switch gate-source voltage (V) | 3.19 | 2.86 | 3.54 |

The CTIA loop crosses under the 15 MHz planned on 0.3 pF at tt and ff_hot and under the 20 MHz planned on 2.4 pF at ff_hot. About 210 fF of the 236 fF left on OUT comes with the array itself, and the OTA changes tried to close the gap cost the reset margin or the power (doc/notes/crail_ota-loop-crossing.md, which also records the crossings on the drawn channel). Every row holds with these crossings. The largest gate-source voltage on a switch at IN is 3.54 V at ff_hot with a 3.6 V supply, above the 3.3 V that the kit rates for these lengths, and doc/datasheet.md states this exposure.

The crossings of process, supply, temperature and passive corners are in doc/crossings.md, written by `make crossings` on the drawn blocks (commit a5c8f3e's circuits with the bench changes up to 1f67171). Every row holds at the five crossings, with phase margins of 67.2 degrees or more (CTIA) and 64.4 degrees or more (buffer, ff at 125 C and 3.0 V). The gain_typ figures above 3 % there come from the MIM corners and that row holds at tt alone. The level shifter's own crossing (ss, -40 C, 1.08 V core, 3.6 V pins) is run by `make levelup-crossing` on its extracted layout and kept in doc/levelup_crossing.md. The linear current and input capacitance of each range in doc/ranges.md were written by `make ranges` on the tree of commit e699fb8, with the core drawn and the other blocks still schematic, and the model sweep (doc/model_linearity.txt and .png) by `make model-sweep` on the same circuits. Neither was rerun on the drawn blocks.

![column ramp](doc/channel_ramp.png)

The ramp is the channel bench at tt (1 uA on 0.6 pF, with the sequencer setting reset and range) of the clean-clone run of 39e5e7e, plotted by scripts/plot_ramp.py, which `make` also runs on its own channel run.

## Use

The project needs the `signoff` command of this machine, which runs the benches at every corner and judges each figure against the specification's limits. Only SIGNOFF PASS, the last line of `signoff run`, is a sign-off. Items still open are listed in signoff/pending, which `make test` prints.

| configuration | kind | what it judges |
|---|---|---|
| signoff/crail.toml | models | every row of the specification (signoff/crail.limits.toml, a copy of the locked file) and the project's own rows, on the channel with every block simulated from its extracted layout |
| signoff/diff.toml | models | every row of the differential channel (signoff/diff.limits.toml, locked) and its own rows, with crail_ota_fd and its banks from their schematics and the other blocks extracted |
| signoff/core.toml | analog | DRC, LVS and the gain of crail_core alone (signoff/core.limits.toml, locked) |
| signoff/channel.toml | analog | DRC and LVS of crail_channel, and its gain, linearity, input change, overload and wiring on the whole extracted channel |
| signoff/buffer.toml, clamp.toml, inject.toml, levelup.toml | analog | DRC, LVS and one short bench of each block alone (margin, excursion, test charge, delay and power-up) |

signoff/diff.toml (kind models) judges the differential channel on the locked rows of signoff/diff.limits.toml and on its own rejection, dark-current, standby, sequence and slew rows. The block configurations include signoff/include/corners.toml, the same three corners as the locked files, and carry their own rows. `make test` runs signoff/crail.toml and signoff/diff.toml side by side on five and three threads and the other configurations one after another on two, and prints every log, each configuration's time and each configuration's summed bench time at the end.

    make                   # channel at typical, writes doc/channel_ramp.png and the layout pictures
    make layout            # draws every block and the channel into build/layout/
    make logic             # compiles the sequencer for d_cosim into build/logic
    make layout-png        # a picture of each drawn block in doc/
    make rules             # LU.b and wide-line spacing measured on every drawn block, fails on a violation
    make test              # layout, logic, rules, script tests, then signoff run on each configuration in signoff/
    make crossings         # shortest benches at the crossing corners, writes doc/crossings.md
    make levelup-crossing  # level shifter at ss -40 C with a 1.08 V core and 3.6 V pins, writes doc/levelup_crossing.md
    make model-sweep       # model slope error from 20 nA to 20 uA on every range, writes doc/model_linearity.png
    make ranges            # linear current and input capacitance of each range on the extracted core, writes doc/ranges.md
    make datasheet-plots   # datasheet curves from the tt runs of the last signoff run

Python 3 with numpy, matplotlib, pytest and klayout, KLayout with the kit's PCells, ngspice with the kit's OSDI models and XSPICE's d_cosim, Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT are needed. .ci/run installs the Python packages and calls `make test`.

Design failures met on the way, with cause and fix, are kept in doc/notes/. The review of the plan is doc/design_review.rst.
