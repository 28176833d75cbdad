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

The figures below are from `make test` at commit 10dd6c8, run by .ci/run in a clean clone beside ../shared with an empty HOME, in 27.2 minutes on 8 cores (signoff/crail.toml 1594 s, the other configurations 1175 s beside it), which ran `signoff run` on every configuration in signoff/. Each ended SIGNOFF PASS, with every planted fault caught. The tables were written by `python3 scripts/results_table.py CONFIG build/signoff/NAME` from that run's reports (with `--transistors` naming what the block rows ran on). In signoff/crail.toml every block of the channel is simulated from its own extracted layout (C-only, flat), joined by benches/channel.spi with the channel's own extracted wiring as lumped loads ("transistors, blocks extracted", which signoff calls configured). signoff/channel.toml simulates the whole extracted channel, the wiring between its blocks included. The channel and sequence benches run crail_sequencer in Icarus inside ngspice, through XSPICE bridges at the 1.2 V core level and crail_levelup, at every corner. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, MIM and resistors wcs) and ff_hot (3.6 V, 125 C, bcs), with ten fixed-seed mismatch samples at tt where a row asks for them, and at all three corners for the buffer margin. Rows marked vdd=3.0 run at 3.0 V at each corner. The logic and flow rows run once and are listed at tt.

The commits after 10dd6c8 change only the README and the datasheet. An earlier clean-clone run, of commit 39e5e7e with 3000 steps across each linearity ramp, also ended SIGNOFF PASS on every configuration, in 34.1 minutes while other work shared the machine, and its linearity figures differ from these by less than 0.0001 %. The curves and the column ramp below are from that run.

### The channel, signoff/crail.toml

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| whole channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 2.56791 | % | tt |  | met | transistors, blocks extracted |
| whole channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 11.1971 | % | ss_cold | 2.5679 to 11.197 | met | transistors, blocks extracted |
| slope per unit current from 20 nA to 10 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.354711 | % | ff_hot vdd=3.0 | 0.25832 to 0.35471 | met | transistors, blocks extracted |
| integrating node change between 10% and 90% of the 1.5 V swing, worst current | at most 3 | 0.273407 | mV | ff_hot vdd=3.0 | 0.15263 to 0.27341 | met | transistors, blocks extracted |
| input-referred, 10 kHz to 1 MHz, 0.3 pF, .noise estimate without reset kT/C and APD shot noise | at most 400 | 209.834 | e- rms | tt |  | met | transistors, blocks extracted |
| test-mode capacitance ratio to 2.4 pF against constant-current integration, worst range | at most 1 | 0.308876 | % | ff_hot | 0.2169 to 0.30888 | met | transistors, blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.507133 | % | tt sample 2 | 0.079635 to 0.50713 | met | transistors, blocks extracted |
| integrating node distance from the reference level under a 20 uA, 5 us overload | at most 1 | 0.735842 | V | ff_hot | 0.66368 to 0.73584 | met | transistors, blocks extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.720677 | V | tt sample 1 | 0.68073 to 0.72068 | met | transistors, blocks extracted |
| slope error from 1 us after reset release, after the overload | at most 1 | 2.45791e-05 | % | ss_cold | 8.7498e-06 to 2.4579e-05 | met | transistors, blocks extracted |
| supply power at 3.3 V | at most 500 | 414.114 | uW | tt |  | met | transistors, blocks extracted |
| real-number model against transistors, slope at 1 uA on 0.6 pF | at most 2 | 0.148993 | % | ff_hot | 0.11948 to 0.14899 | met | model against transistors, blocks extracted |
| CTIA loop phase margin, worst of reset, 0.3 pF and all four capacitors | at least 60 | 68.0087 | deg | ff_hot | 68.009 to 70.665 | met | transistors, blocks extracted |
| column buffer phase margin into the 2 pF column line | at least 60 | 66.6105 | deg | ff_hot | 66.611 to 78.513 | met | transistors, blocks extracted |
| self-checking sequencer bench around the channel model | at most 0 | 0 |  | tt |  | met | RTL in Icarus, model |
| Icarus reset test, unknown outputs after reset | at most 0 | 0 |  | tt |  | met | RTL in Icarus, model |
| stock OpenROAD flow, routed sequencer | at most 0 | 0 |  | tt |  | met | routed netlist, OpenSTA |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 36.1986 | ns | tt |  | met | routed netlist, OpenSTA |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.0874 | ns | tt |  | met | routed netlist, OpenSTA |
| noise_stretch | at most 250 | 209.834 | e- rms | tt |  | met (stretch) | transistors, blocks extracted |
| slope per unit current at 20 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.469417 | % | tt vdd=3.0 | 0.43644 to 0.46942 | met (stretch) | transistors, blocks extracted |
| test mode run by the sequencer through the level shifters, step ratios to 2.4 pF against the unit counts | at most 1 | 0.691323 | % | ff_hot | 0.57421 to 0.69132 | met | transistors, blocks extracted |
| supply power with EN low, IBIAS drawn from VDD and 300 pA of dark current | at most 25 | 16.511 | uW | tt |  | met | transistors, blocks extracted |
| integrating node below VREF with EN low, under 300 pA of dark current and under 20 uA for 5 us | at most 1 | 0.742933 | V | ff_hot | 0.66478 to 0.74293 | met | transistors, blocks extracted |
| current into or out of COL with EN low, column held at 0, 0.8, 2.3 V and VDD | at most 1 | 0.47371 | nA | ff_hot | 0.1499 to 0.47371 | met | transistors, blocks extracted |
| column slope at 1 uA on 0.6 pF in the first frame after EN rises, 5 us before release, against the next frame | at most 1 | 0.000107301 | % | ff_hot | 1.4985e-05 to 0.0001073 | met | transistors, blocks extracted |
| column buffer phase margin into the 2 pF column line, under mismatch at each corner, 10 mismatch samples | at least 60 | 61.9159 | deg | ff_hot sample 7 | 61.916 to 82.328 | met | transistors, blocks extracted |
| slope per unit current from 20 nA to 10 uA against its value at 1 uA, under mismatch, 10 mismatch samples | at most 1 | 0.322614 | % | tt vdd=3.0 sample 8 | 0.26643 to 0.32261 | met | transistors, blocks extracted |
| real-number model against transistors, integrating node change at 10 uA on 2.4 pF | at most 0.3 | 0.0623917 | mV | ss_cold | 0.043702 to 0.062392 | met | model against transistors, blocks extracted |
| real-number model against transistors, slope at 10 uA on 2.4 pF over 2.15 to 2.30 V | at most 0.5 | 0.207456 | % | ff_hot | 0.14038 to 0.20746 | met | model against transistors, blocks extracted |
| real-number model alone, slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 2.72313 | % | tt |  | met | model alone, parameters from the extracted blocks |
| supply power at 3.3 V, with 10 percent of margin under the specification's 500 uW | at most 450 | 414.114 | uW | tt |  | met | transistors, blocks extracted |
| supply power at each corner's supply, printed; the specification bounds it at typical alone | at most 500 | 474.891 | uW | ff_hot | 353.57 to 474.89 | met (stretch) | transistors, blocks extracted |

Every binding row and every project row is met, and both stretch rows are met (209.8 e- of noise, 0.44 to 0.47 % at 20 uA). signoff/pending lists the CTIA loop crossing budget below and the differential channel and photon-counting mode, which are not built yet. The buffer's margin under mismatch is the row with the least room: 61.9 degrees in its worst sample at ff_hot against 68.96 degrees on the schematic buffer, because the drawn buffer's fold nodes and output gates carry 5 to 8 degrees of margin away (doc/notes/crail_buffer-layout-track-coupling.md). In the mismatch samples of the stability bench only the buffer loop runs, at its lowest, middle and highest level, because only its row has samples and its margin falls steadily with the level.

### The drawn channel, signoff/channel.toml

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| whole extracted channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 2.56776 | % | tt |  | met | whole channel extracted |
| whole extracted channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 11.197 | % | ss_cold | 2.5678 to 11.197 | met | whole channel extracted |
| whole extracted channel, slope per unit current from 20 nA to 10 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.354648 | % | ff_hot vdd=3.0 | 0.25874 to 0.35465 | met | whole channel extracted |
| whole extracted channel, integrating node change between 10% and 90% of the 1.5 V swing, worst current | at most 3 | 0.272637 | mV | ff_hot vdd=3.0 | 0.15262 to 0.27264 | met | whole channel extracted |
| whole extracted channel, integrating node distance from the reference level under a 20 uA, 5 us overload | at most 1 | 0.735849 | V | ff_hot | 0.66368 to 0.73585 | met | whole channel extracted |
| whole extracted channel, slope error from 1 us after reset release, after the overload | at most 1 | 4.06844e-05 | % | ss_cold | 8.9355e-06 to 4.0684e-05 | met | whole channel extracted |

DRC clean and LVS match on the whole channel, area 89,688 um2. Every row agrees with the same row of signoff/crail.toml within 0.01 %, 0.001 mV and 0.001 V, so the wiring between the blocks, which the leaves of signoff/crail.toml see only as lumped loads, moves no figure.

### The blocks alone

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| extracted core alone, output slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 11.2977 | % | ss_cold | 2.6869 to 11.298 | met | crail_core extracted alone |
| phase margin of the column buffer as a follower into 2 pF plus 13 fF of wire, worst of 0.95, 1.55 and 2.3 V | at least 60 | 65.4261 | deg | ff_hot | 65.426 to 75.836 | met | crail_buffer extracted alone |
| phase margin of the column buffer as a follower into 2 pF, in every one of ten fixed-seed mismatch samples, 10 mismatch samples | at least 60 | 63.1829 | deg | ff_hot sample 4 | 63.183 to 77.978 | met | crail_buffer extracted alone |
| VREF minus the lowest input level under a 20 uA, 5 us overload from the APD model, EN high, 2 uA into IBCL | at most 1 | 0.744658 | V | ff_hot | 0.66616 to 0.74466 | met | crail_clamp extracted alone |
| extracted injector alone, test charge per volt at VTEST 2.0 V, within 15 percent of the 150 fF unit | 127.5 to 172.5 | 166.9 | fF | ss_cold | 136.47 to 166.9 | met | crail_inject extracted alone |
| extracted shifter alone, 50 % of IN to 50 % of the pin behind 1 kohm and 400 fF, worse of rise and fall, 20 MHz clock with 1 ns edges | at most 10 | 4.54331 | ns | ss_cold | 4.2362 to 4.5433 | met | crail_levelup extracted alone |
| extracted shifter alone, highest OUT or pin with the core supply absent while the pin supply ramps from 0 in 2 us and in 100 us, worse of the two | at most 0.3 | 0.0234817 | V | ff_hot | 0.0097693 to 0.023482 | met | crail_levelup extracted alone |

Each block's configuration passes DRC and LVS. signoff's fault check caught every planted fault in the same run:

| fault | patch | caught by |
|---|---|---|
| clamp gate on the replica's source, in the clamp schematic and its layout script | tests/faults/clamp_gate_on_source.patch | overload_clamp |
| C1 built from three units in the bank schematic and the layout script | tests/faults/bank_c1_three_units.patch | gain_typ, and model_gain_typ (the model's own slope) |
| one C1 unit wired to the C2 plate | tests/faults/bank_unit_on_c2_plate.patch | LVS of crail_core |
| test mode skips the third capacitor | tests/faults/test_mode_skips_c2.patch | sequencer_bench |

Other figures of the same run, printed by the benches of signoff/crail.toml and not rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply power (uW, at the corner's supply) | 414.1 | 353.6 | 474.9 |
| CTIA loop crossover on 0.3 pF / 2.4 pF (MHz) | 14.01 / 23.57 | 16.24 / 26.56 | 11.16 / 19.14 |
| buffer lag change over 0.95 to 2.3 V at 4.2 V/us (mV) | 3.78 | 4.71 | 4.33 |
| buffer slew, steepest (V/us) | 11.8 | 12.1 | 11.0 |
| 1 uA ramp, largest distance from a straight line over 0.95 to 2.3 V (mV, 3.0 V) | 0.059 | 0.067 | 0.119 |
| 10 uA ramp, the same (mV, 3.0 V) | 0.41 | 0.90 | 0.88 |
| 10 uA slope error with the current switched on at release (%, 3.0 V) | 0.279 | 0.248 | 0.343 |
| standby supply power (uW, IBIAS from VDD) | 16.5 | 15.0 | 18.0 |
| IN below VREF in standby, 300 pA dark / 20 uA overload (V) | 0.296 / 0.699 | 0.323 / 0.665 | 0.248 / 0.743 |
| COL leakage in standby, worst of 0, 0.8, 2.3 V and VDD (nA) | 0.179 | 0.150 | 0.474 |
| test-mode column steps with the sequencer, C0 / C1 / C2 / C3 (mV) | 989.8 / 495.0 / 246.5 / 124.0 | 990.6 / 495.4 / 246.8 / 124.1 | 988.7 / 494.4 / 246.2 / 123.9 |
| largest switch gate-source voltage (V) | 3.19 | 2.86 | 3.54 |

The CTIA loop crosses under the 15 MHz planned on 0.3 pF at tt and ff_hot and under the 20 MHz planned on 2.4 pF at ff_hot. About 210 fF of the 239 fF left on OUT comes with the array itself, and the OTA changes tried to close the gap cost the reset margin or the power (doc/notes/crail_ota-loop-crossing.md, which also records the crossings on the drawn channel). Every row holds with these crossings. The largest gate-source voltage on a switch at IN is 3.54 V at ff_hot with a 3.6 V supply, above the 3.3 V that the kit rates for these lengths, and doc/datasheet.md states this exposure.

The crossings of process, supply, temperature and passive corners are in doc/crossings.md, written by `make crossings` on the drawn blocks (commit a5c8f3e's circuits with the bench changes up to 1f67171). Every row holds at the five crossings, with phase margins of 67.2 degrees or more (CTIA) and 64.4 degrees or more (buffer, ff at 125 C and 3.0 V). The gain_typ figures above 3 % there come from the MIM corners and that row holds at tt alone. The level shifter's own crossing (ss, -40 C, 1.08 V core, 3.6 V pins) is run by `make levelup-crossing` on its extracted layout and kept in doc/levelup_crossing.md. The linear current and input capacitance of each range in doc/ranges.md were written by `make ranges` on the tree of commit e699fb8, with the core drawn and the other blocks still schematic, and the model sweep (doc/model_linearity.txt and .png) by `make model-sweep` on the same circuits. Neither was rerun on the drawn blocks.

![column ramp](doc/channel_ramp.png)

The ramp is the channel bench at tt (1 uA on 0.6 pF, with the sequencer setting reset and range) of the clean-clone run of 39e5e7e, plotted by scripts/plot_ramp.py, which `make` also runs on its own channel run.

## Use

The project needs the `signoff` command of this machine, which runs the benches at every corner and judges each figure against the specification's limits. Only SIGNOFF PASS, the last line of `signoff run`, is a sign-off. Items still open are listed in signoff/pending, which `make test` prints.

| configuration | kind | what it judges |
|---|---|---|
| signoff/crail.toml | models | every row of the specification (signoff/crail.limits.toml, a copy of the locked file) and the project's own rows, on the channel with every block simulated from its extracted layout |
| signoff/core.toml | analog | DRC, LVS and the gain of crail_core alone (signoff/core.limits.toml, locked) |
| signoff/channel.toml | analog | DRC and LVS of crail_channel, and its gain, linearity, input change, overload and wiring on the whole extracted channel |
| signoff/buffer.toml, clamp.toml, inject.toml, levelup.toml | analog | DRC, LVS and one short bench of each block alone (margin, excursion, test charge, delay and power-up) |

signoff/diff.limits.toml holds the locked rows of the differential channel, which is not built yet and is listed in signoff/pending. The block configurations include signoff/include/corners.toml, the same three corners as the locked files, and carry their own rows. `make test` runs signoff/crail.toml on all cores and the other configurations one after another beside it on two cores, and prints every log and each configuration's time at the end.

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
