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
| crail_clamp | cells/crail_clamp.spice | clamp NMOS, its diode-connected replica on an rppd lift, gate bypass |
| crail_ota | cells/crail_ota.spice | PMOS-input folded cascode with a wide-swing cascode bias made from IBIAS, hands bias currents to the buffer and the clamp |
| crail_bank | cells/crail_bank.spice | 30 cap_cmim units of 150 fF, range switches, plate-reset switches and their gating, reset switch |
| crail_core | cells/crail_core.spice | crail_ota and crail_bank, with the OTA input INM as a port of its own |
| crail_buffer | cells/crail_buffer.spice | rail-to-rail class-AB unity-gain buffer with a common-source push-pull output, inverting input INN as a port of its own |
| crail_inject | cells/crail_inject.spice | 150 fF test unit, transmission gate to VTEST, grounding NMOS |
| crail_channel | cells/crail_channel.spice | the five blocks and the wire loads on IN, CTIA and COL |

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

## Results

Every figure below is from the schematic (transistors and the kit's passives, with estimated wire loads), made by `signoff run signoff/crail.toml` on the circuits of commit fa62850, over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, MIM and resistors wcs) and ff_hot (3.6 V, 125 C, bcs), with ten fixed-seed mismatch samples at tt where a row asks for them. The rows that run at 3.0 V say so under Where. The table is the run's spec/table.md. The model, sequencer and flow rows are not built yet and stand in signoff/pending. No layout is drawn yet, so nothing here is extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 0.96983 | % | tt | 0.96983 | 0.96983 | met on the schematic |
| whole channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 9.881 | % | ss_cold | 0.96983 | 9.881 | met on the schematic |
| slope per unit current from 20 nA to 10 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.61274 | % | ff_hot vdd=3.0 | 0.31314 | 0.61274 | met on the schematic |
| integrating node change between 10% and 90% of the 1.5 V swing, worst current | at most 3 | 0.51366 | mV | ff_hot vdd=3.0 | 0.34706 | 0.51366 | met on the schematic |
| input-referred, 10 kHz to 1 MHz, 0.3 pF, .noise estimate without reset kT/C and APD shot noise | at most 400 | 225.13 | e- rms | tt | 225.13 | 225.13 | met on the schematic |
| test-mode capacitance ratio to 2.4 pF against constant-current integration, worst range | at most 1 | 0.21346 | % | tt | 0.1267 | 0.21346 | met on the schematic |
| the same under mismatch | at most 1 | 0.39585 | % | tt sample 1 | 0.074299 | 0.39585 | met on the schematic |
| integrating node distance from the reference level under a 20 uA, 5 us overload | at most 1 | 0.73542 | V | ff_hot | 0.66367 | 0.73542 | met on the schematic |
| the same under mismatch | at most 1 | 0.71639 | V | tt sample 6 | 0.67311 | 0.71639 | met on the schematic |
| slope error from 1 us after reset release, after the overload | at most 1 | 0.0033687 | % | ss_cold | 1.1846e-05 | 0.0033687 | met on the schematic |
| supply power at 3.3 V | at most 500 | 434.84 | uW | tt | 434.84 | 434.84 | met on the schematic |
| real-number model against transistors, slope at 1 uA on 0.6 pF | at most 2 |  | % |  |  |  | not measured |
| CTIA loop phase margin, worst of reset, 0.3 pF and all four capacitors | at least 60 | 74.855 | deg | ff_hot | 74.855 | 76.524 | met on the schematic |
| column buffer phase margin into the 2 pF column line | at least 60 | 61.974 | deg | ff_hot | 61.974 | 69.536 | met on the schematic |
| self-checking sequencer bench around the channel model | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| stock OpenROAD flow, routed sequencer | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| noise_stretch | at most 250 | 225.13 | e- rms | tt | 225.13 | 225.13 | met on the schematic (stretch) |
| slope per unit current at 20 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 4.5975 | % | ff_hot vdd=3.0 | 0.62464 | 4.5975 | missed on the schematic (stretch) |

Other figures of the same run, printed by the benches: the CTIA loop crosses over at 15.7 MHz or more on 0.3 pF and 23.5 MHz or more on 2.4 pF, the column buffer at 12.2 MHz or more, its steepest slew is 9.1 V/us or more, and its lag behind a 4.2 V/us ramp changes by at most 19.4 mV between 0.95 and 2.3 V. The largest gate-source voltage on a switch at IN is 3.54 V, at ff_hot with a 3.6 V supply while the clamp holds IN at 0.07 V, which is above the 3.3 V that the kit rates for these lengths. Every gate that swings to VDD sees the full supply at 3.6 V in any case, and the datasheet will state this exposure.

![column ramp](doc/channel_ramp.png)

The ramp is the channel bench at tt (1 uA on 0.6 pF), plotted by `make`.

## Use

The project needs the `signoff` command of this machine, which runs the benches at every corner and judges each figure against the specification's limits (signoff/crail.limits.toml, a copy of the locked file, included by signoff/crail.toml). Only SIGNOFF PASS, the last line of `signoff run`, is a sign-off. Items still open are listed in signoff/pending, which `make test` prints.

    make         # channel at typical, writes doc/channel_ramp.png
    make test    # measurement tests, then signoff run on each configuration in signoff/

Python 3 with numpy, matplotlib and pytest, ngspice with the kit's OSDI models, and the IHP SG13G2 kit under $PDK_ROOT are needed. .ci/run installs the Python packages and calls `make test`.

Design failures met on the way, with cause and fix, are kept in doc/notes/. The review of the plan is doc/design_review.rst.
