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
| crail_clamp | cells/crail_clamp.spice | clamp NMOS, its diode-connected replica on an rppd lift, gate bypass, and a switched twin of the replica that takes 3 uA of the steered bias in standby |
| crail_ota | cells/crail_ota.spice | PMOS-input folded cascode with a wide-swing cascode bias made from IBIAS, hands bias currents to the buffer and the clamp. In standby its bias gates sit on their rails and IBIAS is steered into the clamp replica |
| crail_bank | cells/crail_bank.spice | 30 cap_cmim units of 150 fF, range switches, plate-reset switches and their gating, reset switch |
| crail_core | cells/crail_core.spice, layout/crail_core.py | crail_ota and crail_bank, with the OTA input INM as a port of its own; the drawn block |
| crail_buffer | cells/crail_buffer.spice | rail-to-rail class-AB unity-gain buffer with a common-source push-pull output, inverting input INN as a port of its own; the pair hand-over lies below VREF, so the NMOS pair follows over the whole swing. In standby it draws no current and its output devices hang from switched rails, so COL is released |
| crail_inject | cells/crail_inject.spice | 150 fF test unit, transmission gate to VTEST, grounding NMOS |
| crail_channel | cells/crail_channel.spice | the five blocks and the wire loads on IN, CTIA and COL |
| crail_levelup | cells/crail_levelup.spice | level shifter from the 1.2 V core to a 3.3 V pin, sg13_lv input stage and sg13_hv cross-coupled latch, output low while the core supply is absent |
| crail_sequencer | rtl/crail_sequencer.sv | reset and integration periods in clock cycles, serial settings register, the four-frame test mode with two SAMPLE strobes in each frame, standby with its 5 us wake before release, and correlated double sampling in normal frames |
| crail_channel_model | model/crail_channel_model.sv | real-number model of the channel with its EN input, with parameters written by the model bench at each corner |

The datasheet, with the pins, operating conditions, results, curves, sequencer timing and the tester's procedure, is doc/datasheet.md. The sequencer is described in doc/sequencer.md and its implementation through the OpenROAD flow in doc/flow.md.

## Layout of the core

![crail_core layout](doc/crail_core_layout.png)

crail_core is drawn by layout/crail_core.py with the kit's PCells, placed and wired by coordinates. The bank sits above the OTA. Its 30 units stand in a 4 x 8 array with two dummy sites and a ring of dummy units, every capacitor point-symmetric about the centre and C2 and C3 interleaved in every row. A VSS TopMetal1 mesh runs between the top plates, the X buses run in channels between the rows with VSS shields between them and over them, and the bottom plates of each row are joined on Metal4 under VSS Metal5. The range switches sit on the IN side (west), the plate-reset switches, their NOR gating and the reset switch on the east. The OTA has its input pair in ABBA order with end dummies on the tail, interdigitated fold sinks and an interdigitated load mirror. Every dummy has all its terminals on one net, so LVS drops it.

| figure | value |
|---|---|
| size | 197.85 x 164.33 um |
| area (crail_core.area_um2) | 32,513 um2 |
| extracted wiring capacitance (crail_core.wiring_fF) | 1,669 fF |
| capacitance between IN and OUT, 0.3 / 0.6 / 1.2 / 2.4 pF range, tt | 307.4 / 612.8 / 1223.8 / 2445.2 fF extracted, 303.3 / 606.5 / 1212.9 / 2425.7 fF schematic |
| largest distance from N+ to a substrate tie (LU.b, 20 um) | 18.28 um |
| closest space beside a wide line, Metal2 / Metal3 (0.24 um) and Metal5 (0.6 um) | 0.32 / 0.30 / 0.60 um |

The figures come from `signoff run signoff/core.toml` (area, wiring, DRC clean, LVS match), the core bench at tt (the capacitances) and `make rules` (LU.b and spacing). The picture is written by `make layout-png` (scripts/plot_layout.py).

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

## Results

The figures below are from `make test` at commit d1996e3, run by .ci/run in a clean clone with an empty HOME in 17.9 minutes on 8 cores, which ran `signoff run` on signoff/core.toml and signoff/crail.toml. The table was written by `python3 scripts/results_table.py signoff/crail.toml build/signoff/crail` from that run's report. In every transistor figure crail_core is simulated from its extracted layout (C-only, flat), while the clamp, buffer, injector and level shifters are simulated from their schematics with estimated wire loads. signoff calls such a figure "on the schematic" because part of the channel is still schematic. The channel and sequence benches run crail_sequencer in Icarus inside ngspice, through XSPICE bridges at the 1.2 V core level and crail_levelup, at every corner. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, MIM and resistors wcs) and ff_hot (3.6 V, 125 C, bcs), with ten fixed-seed mismatch samples at tt where a row asks for them, and at all three corners for the buffer margin. Rows marked vdd=3.0 run at 3.0 V at each corner. The logic and flow rows run once and are listed at tt.

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| whole channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 1.96985 | % | tt |  | met | transistors, core extracted |
| whole channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 10.7006 | % | ss_cold | 1.9699 to 10.701 | met | transistors, core extracted |
| slope per unit current from 20 nA to 10 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.301478 | % | ff_hot vdd=3.0 | 0.25018 to 0.30148 | met | transistors, core extracted |
| integrating node change between 10% and 90% of the 1.5 V swing, worst current | at most 3 | 0.661873 | mV | ff_hot vdd=3.0 | 0.24536 to 0.66187 | met | transistors, core extracted |
| input-referred, 10 kHz to 1 MHz, 0.3 pF, .noise estimate without reset kT/C and APD shot noise | at most 400 | 241.543 | e- rms | tt |  | met | transistors, core extracted |
| test-mode capacitance ratio to 2.4 pF against constant-current integration, worst range | at most 1 | 0.209278 | % | ff_hot | 0.10489 to 0.20928 | met | transistors, core extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.213026 | % | tt sample 9 | 0.033721 to 0.21303 | met | transistors, core extracted |
| integrating node distance from the reference level under a 20 uA, 5 us overload | at most 1 | 0.735228 | V | ff_hot | 0.66344 to 0.73523 | met | transistors, core extracted |
| the same under mismatch, 10 mismatch samples | at most 1 | 0.708352 | V | tt sample 7 | 0.67186 to 0.70835 | met | transistors, core extracted |
| slope error from 1 us after reset release, after the overload | at most 1 | 1.60628e-05 | % | ss_cold | 2.9002e-06 to 1.6063e-05 | met | transistors, core extracted |
| supply power at 3.3 V | at most 500 | 484.99 | uW | tt |  | met | transistors, core extracted |
| real-number model against transistors, slope at 1 uA on 0.6 pF | at most 2 | 0.157349 | % | ff_hot | 0.12532 to 0.15735 | met | model against transistors, core extracted |
| CTIA loop phase margin, worst of reset, 0.3 pF and all four capacitors | at least 60 | 74.7061 | deg | ff_hot | 74.706 to 75.336 | met | transistors, core extracted |
| column buffer phase margin into the 2 pF column line | at least 60 | 72.8612 | deg | ff_hot | 72.861 to 86.389 | met | transistors, core extracted |
| self-checking sequencer bench around the channel model | at most 0 | 0 |  | tt |  | met | RTL in Icarus, model |
| Icarus reset test, unknown outputs after reset | at most 0 | 0 |  | tt |  | met | RTL in Icarus, model |
| stock OpenROAD flow, routed sequencer | at most 0 | 0 |  | tt |  | met | routed netlist, OpenSTA |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 35.4758 | ns | tt |  | met | routed netlist, OpenSTA |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.0929 | ns | tt |  | met | routed netlist, OpenSTA |
| noise_stretch | at most 250 | 241.543 | e- rms | tt |  | met (stretch) | transistors, core extracted |
| slope per unit current at 20 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 3.2746 | % | ff_hot vdd=3.0 | 1.0101 to 3.2746 | missed (stretch) | transistors, core extracted |
| test mode run by the sequencer through the level shifters, step ratios to 2.4 pF against the unit counts | at most 1 | 0.681115 | % | ff_hot | 0.57488 to 0.68112 | met | transistors, core extracted |
| column buffer phase margin into the 2 pF column line, under mismatch at each corner, 10 mismatch samples | at least 60 | 69.1547 | deg | ff_hot sample 1 | 69.155 to 92.153 | met | transistors, core extracted |
| slope per unit current from 20 nA to 10 uA against its value at 1 uA, under mismatch, 10 mismatch samples | at most 1 | 0.283542 | % | tt vdd=3.0 sample 3 | 0.22867 to 0.28354 | met | transistors, core extracted |
| real-number model against transistors, integrating node change at 10 uA on 2.4 pF | at most 0.3 | 0.0900597 | mV | ss_cold | 0.046408 to 0.09006 | met | model against transistors, core extracted |
| real-number model against transistors, slope at 10 uA on 2.4 pF over 2.15 to 2.30 V | at most 0.5 | 0.211728 | % | ff_hot | 0.14467 to 0.21173 | met | model against transistors, core extracted |
| real-number model alone, slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 2.13079 | % | tt |  | met | model alone, parameters from the extracted core |

Both configurations end SIGNOFF PASS and signoff/pending is empty. The stretch row at 20 uA is missed (1.01 to 3.27 %) and gates nothing. The stability bench runs each operating point in its own ngspice process (scripts/stability_bench.py); in this run two of its 363 points (ss_cold samples 8 and 10) stopped on "timestep too small" with 0.5 us steps and converged with 0.4 us steps, as the bench prints. How this bench came to converge is recorded in doc/notes/crail_core-extracted-operating-point.md, and the buffer change that the samples at ss_cold called for in doc/notes/crail_buffer-mismatch-margin.md.

The drawn core alone (signoff/core.toml, same run): DRC clean, LVS match, core_gain 2.09 % at tt, 10.80 % at ss_cold and 8.50 % at ff_hot (at most 15 %), area 32,513 um2. signoff's fault check caught every planted fault in the same run:

| fault | patch | caught by |
|---|---|---|
| clamp gate on the replica's source | tests/faults/clamp_gate_on_source.patch | overload_clamp |
| C1 built from three units in the bank schematic and the layout script | tests/faults/bank_c1_three_units.patch | gain_typ, and model_gain_typ (the model's own slope) |
| one C1 unit wired to the C2 plate | tests/faults/bank_unit_on_c2_plate.patch | LVS of crail_core |
| test mode skips the third capacitor | tests/faults/test_mode_skips_c2.patch | sequencer_bench |

Other figures of the same run, printed by the benches and not rows:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| buffer lag change over 0.95 to 2.3 V at 4.2 V/us (mV) | 3.82 | 5.05 | 4.13 |
| buffer slew, steepest (V/us) | 12.1 | 12.5 | 11.3 |
| 1 uA ramp, largest distance from a straight line over 0.95 to 2.3 V (mV, 3.0 V) | 0.056 | 0.065 | 0.121 |
| 10 uA ramp, the same (mV, 3.0 V) | 1.44 | 1.26 | 1.56 |
| 10 uA slope error with the current switched on at release (%, 3.0 V) | 0.240 | 0.230 | 0.251 |
| CTIA loop crossover on 0.3 pF / 2.4 pF (MHz) | 5.74 / 13.95 | 6.75 / 15.82 | 4.54 / 11.49 |
| test-mode column steps with the sequencer, C0 / C1 / C2 / C3 (mV) | 985.6 / 494.5 / 247.7 / 124.0 | 986.8 / 495.0 / 247.9 / 124.1 | 984.1 / 493.9 / 247.4 / 123.8 |
| largest switch gate-source voltage (V) | 3.19 | 2.86 | 3.54 |

The CTIA loop crosses lower than the 15 and 20 MHz planned, because the shielded bank adds about 1 pF at OUT (doc/notes/crail_core-out-loading.md). Every binding row holds with it, but the 20 uA stretch row is missed. The largest gate-source voltage on a switch at IN is 3.54 V at ff_hot with a 3.6 V supply, above the 3.3 V that the kit rates for these lengths, and doc/datasheet.md states this exposure.

The level shifter's own crossing (ss, -40 C, 1.08 V core, 3.6 V pins) is run outside CI by `make levelup-crossing` and kept in doc/levelup_crossing.md. The crossings of process, supply, temperature and passive corners outside CI are in doc/crossings.md, written by `make crossings` on the tree of commit c199740 (the buffer and benches of this run), with the channel bench driven by the sequencer. Every row holds at the five crossings, with phase margins of 72.4 degrees or more (CTIA) and 70.6 degrees or more (buffer). The gain_typ figures above 3 % there come from the MIM corners and that row holds at tt alone.

![column ramp](doc/channel_ramp.png)

The ramp is the channel bench at tt (1 uA on 0.6 pF, with the sequencer setting reset and range) of the same run, plotted by scripts/plot_ramp.py, which `make` also runs on its own channel run.

## Use

The project needs the `signoff` command of this machine, which runs the benches at every corner and judges each figure against the specification's limits (signoff/crail.limits.toml and signoff/core.limits.toml, copies of the locked files, included by signoff/crail.toml and signoff/core.toml). Only SIGNOFF PASS, the last line of `signoff run`, is a sign-off. Items still open are listed in signoff/pending, which `make test` prints.

    make                   # channel at typical, writes doc/channel_ramp.png and doc/crail_core_layout.png
    make layout            # draws crail_core into build/layout/crail_core.gds
    make logic             # compiles the sequencer for d_cosim into build/logic
    make rules             # LU.b and wide-line spacing measured on the drawn core, fails on a violation
    make test              # layout, logic, rules, script tests, then signoff run on each configuration in signoff/
    make crossings         # shortest benches at the crossing corners, writes doc/crossings.md
    make levelup-crossing  # level shifter at ss -40 C with a 1.08 V core and 3.6 V pins, writes doc/levelup_crossing.md
    make model-sweep       # model slope error from 20 nA to 20 uA on every range, writes doc/model_linearity.png
    make datasheet-plots   # datasheet curves from the tt runs of the last signoff run

Python 3 with numpy, matplotlib, pytest and klayout, KLayout with the kit's PCells, ngspice with the kit's OSDI models and XSPICE's d_cosim, Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT are needed. .ci/run installs the Python packages and calls `make test`.

Design failures met on the way, with cause and fix, are kept in doc/notes/. The review of the plan is doc/design_review.rst.
