# CRAIL readout channel

CRAIL is a capacitive transimpedance amplifier (CTIA) readout channel for one solar-blind GaN avalanche photodiode, on IHP SG13G2 with the 3.3 V sg13_hv devices. The APD cathode is bump-bonded to IN and its current leaves the integrating node, which the OTA holds at VREF. The output ramps up from VREF at I/C_k on one of four cap_cmim feedback capacitors of 0.3, 0.6, 1.2 and 2.4 pF, and a class-AB buffer drives the result onto a 2 pF column line. A replica-biased NMOS follower limits the node under overload. A test capacitor, stepped from the tester pin VTEST, injects a known charge so that the ratios of the feedback capacitances can be read at test. crail_sequencer, in the 1.2 V core domain, sets the reset and integration periods and steps the test mode, and crail_levelup shifts its outputs to the 3.3 V pins.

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

  CLK, RST_N, SEN, SDI, START --[crail_sequencer, 1.2 V]--[crail_levelup x7]-- RST, B0..B3, TESTEN, EN
                                        |
                                        +-- SAMPLE, BUSY (1.2 V, to the column converter)
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | analog supply, ground and substrate |
| VDDD | supply | 1.08 to 1.32 V | core supply of the sequencer and of the input stage of the level shifters |
| VREF | input | 0.8 V | integrating-node reference |
| IBIAS | input | 5 uA into the pin | master bias current |
| IN | input | VREF | APD cathode bump |
| COL | output | VREF to VREF + 1.5 V | column line, 2 pF |
| RST | input | 0 or VDD, active high | reset, 1 us or more |
| B0 to B3 | input | 0 or VDD | selects 0.3, 0.6, 1.2 or 2.4 pF, changed only while RST is high |
| TESTEN | input | 0 or VDD | test capacitor enable |
| VTEST | input | 0 to 2.0 V | tester pin, held at a DC level in test mode |
| EN | input | 0 or VDD, active high | operation when high, standby when low |

RST, B0 to B3, TESTEN and EN are driven from crail_sequencer through crail_levelup. The sequencer pins are listed under Sequencer below.

## Operating conditions

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| input current, linear, 2.4 pF range | 0.02 | | 10 | uA |
| output swing, linear | 0.8 | | 2.3 | V |
| column load | | 2 | | pF |
| clock | | 20 | | MHz |

The OTA and the bank switches need VDD of 3.0 V or more for their headroom. The smaller ranges reach 1 % of slope error at lower currents, because the column slews at the same rate on every range. The linear current of each range is given under Linear range. On a pin-supply-first power-up the level shifters hold RST, B0 to B3, TESTEN and EN low until VDDD is present, also through a pin-supply ramp as short as 2 us, so the channel comes up in standby (doc/levelup_crossing.md and the power-up row of signoff/levelup.toml).

## Results

All figures are from `make test` at commit 7355946, run by .ci/run in a clean clone with an empty HOME in 23.1 minutes on 8 cores, which ran `signoff run` on every configuration in signoff/. Each ended SIGNOFF PASS. The tables were written by `python3 scripts/results_table.py` from that run's reports, and their last column says what each figure was simulated on. "Transistors, blocks extracted" means every block of the channel from its own extracted layout (C-only), joined by the channel's own extracted wiring as lumped loads. "Whole channel extracted" means the drawn channel extracted as one, and "extracted alone" a block by itself. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives wcs) and ff_hot (3.6 V, 125 C, passives bcs). Rows marked vdd=3.0 run at 3.0 V at each corner, and mismatch rows use ten fixed-seed samples at tt, the buffer margin at all three corners.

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

Every binding row is met. Both stretch rows are met.

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| whole extracted channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 3 | 0.120377 | % | tt |  | met | whole channel extracted |
| whole extracted channel, column slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 10.9284 | % | ff_hot | 0.12038 to 10.928 | met | whole channel extracted |
| whole extracted channel, slope per unit current from 20 nA to 10 uA against its value at 1 uA, 2.4 pF, 1.5 V swing | at most 1 | 0.364325 | % | ff_hot vdd=3.0 | 0.26218 to 0.36433 | met | whole channel extracted |
| whole extracted channel, integrating node change between 10% and 90% of the 1.5 V swing, worst current | at most 3 | 0.279102 | mV | ff_hot vdd=3.0 | 0.1543 to 0.2791 | met | whole channel extracted |
| whole extracted channel, integrating node distance from the reference level under a 20 uA, 5 us overload | at most 1 | 0.735968 | V | ff_hot | 0.66377 to 0.73597 | met | whole channel extracted |
| whole extracted channel, slope error from 1 us after reset release, after the overload | at most 1 | 7.06935e-05 | % | ff_hot | 9.4034e-06 to 7.0694e-05 | met | whole channel extracted |

| row | limit | worst | unit | where | range | status | from |
|---|---|---|---|---|---|---|---|
| extracted core alone, output slope per unit current at 1 uA on 0.6 pF against 1/0.6 pF | at most 15 | 10.7729 | % | ff_hot | 0.0054743 to 10.773 | met | crail_core extracted alone |
| phase margin of the column buffer as a follower into 2 pF plus 13 fF of wire, worst of 0.95, 1.55 and 2.3 V | at least 60 | 65.4261 | deg | ff_hot | 65.426 to 75.836 | met | crail_buffer extracted alone |
| phase margin of the column buffer as a follower into 2 pF, in every one of ten fixed-seed mismatch samples, 10 mismatch samples | at least 60 | 63.1829 | deg | ff_hot sample 4 | 63.183 to 77.978 | met | crail_buffer extracted alone |
| VREF minus the lowest input level under a 20 uA, 5 us overload from the APD model, EN high, 2 uA into IBCL | at most 1 | 0.744658 | V | ff_hot | 0.66616 to 0.74466 | met | crail_clamp extracted alone |
| extracted injector alone, test charge per volt at VTEST 2.0 V, within 15 percent of the 150 fF unit | 127.5 to 172.5 | 166.9 | fF | ss_cold | 136.47 to 166.9 | met | crail_inject extracted alone |
| extracted shifter alone, 50 % of IN to 50 % of the pin behind 1 kohm and 400 fF, worse of rise and fall, 20 MHz clock with 1 ns edges | at most 10 | 4.54331 | ns | ss_cold | 4.2362 to 4.5433 | met | crail_levelup extracted alone |
| extracted shifter alone, highest OUT or pin with the core supply absent while the pin supply ramps from 0 in 2 us and in 100 us, worse of the two | at most 0.3 | 0.0234817 | V | ff_hot | 0.0097693 to 0.023482 | met | crail_levelup extracted alone |

| other figure, same run | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply power, operation (uW, at the corner's supply) | 414.3 | 353.7 | 475.1 |
| supply power, standby (uW, IBIAS from VDD) | 16.5 | 15.0 | 18.0 |
| COL leakage in standby (nA) | 0.179 | 0.150 | 0.474 |
| CTIA loop crossover on 0.3 pF / 2.4 pF (MHz) | 13.91 / 23.57 | 16.12 / 26.56 | 11.08 / 19.13 |
| buffer slew, steepest (V/us) | 11.8 | 12.1 | 11.0 |
| 10 uA ramp, largest distance from a straight line (mV, 3.0 V) | 0.41 | 0.97 | 0.90 |
| loads of the extracted core with no range selected, OUT / IN (fF) | 235.9 / 28.6 | | |
| extracted wiring of the channel outside its blocks, IN / CTIA / COL (fF) | 32.8 / 6.8 / 12.9 | | |
| model parameters: C0 / C1 / C2 / C3 from the extracted core (fF) | 300.2 / 600.1 / 1205.1 / 2396.2 | | |
| model parameters: C_T from crail_inject (fF) | 151.5 | | |

The CTIA loop crosses below its planned 15 MHz on 0.3 pF at tt and ff_hot and below 20 MHz on 2.4 pF at ff_hot. The differential channel's figures are under Differential channel. Every row holds with these crossings, and signoff/pending lists the shortfall.

## Curves

The ramps, noise, overload and sequence curves are the tt runs of an earlier clean-clone run, of commit 39e5e7e, which passed on the same circuits, drawn by `make datasheet-plots`. The slope-error curve is the model sweep of `make model-sweep`, run on the circuits of commit edc0488, before the blocks other than the core were drawn.

![ramps on each range](datasheet_ramps.png)

Constant-current ramps through 10 Mohm from -9.2 V on each range (the testmode bench at tt, blocks extracted).

![slope error against current](model_linearity.png)

Slope error against the slope at 1 uA on the same range, from 20 nA to 20 uA, computed by the model with its tt parameters (`make model-sweep`, doc/model_linearity.txt). The model's slope agrees with the transistors within the figures of the model rows above. Above 10 uA it is not compared with the transistors, and the linearity20 bench reads 0.44 to 0.47 % at 20 uA on 2.4 pF where the model read 0.19 %. doc/ranges.md gives the transistor figures for every range. The rise on the small ranges at high current comes from the buffer slew and, on 0.3 pF, from the settling of the loop at the start of the swing.

![input noise density](datasheet_noise.png)

Input-referred noise density on the 0.3 pF range (the noise bench at tt, blocks extracted). ngspice has no periodic noise analysis, so this is a .noise estimate with the integrator held by a noiseless 1 Gohm, excluding reset kT/C and APD shot noise.

![overload and recovery](datasheet_overload.png)

A 1 uA cycle, 20 uA for 5 us, reset, and 1 uA again, on 2.4 pF (the overload bench at tt, blocks extracted). The clamp holds IN near 0.1 V, and the cycle after the overload has the same slope as the one before it.

## Layout

![layout of crail_channel](crail_channel_layout.png)

crail_channel, 350.37 x 255.98 um (89,688 um2), drawn from its drawn blocks with the IN bump pad, a 30 um flip-chip octagon on TopMetal2 west of the OTA with no device under it. The core sits at the origin with the bank above the OTA, the buffer east of it, the clamp under the OTA, and the injector under the pad. Outside its blocks the channel adds 32.8 fF to IN (about 12 fF of it the pad), 6.8 fF to CTIA and 12.9 fF to COL, and no coupling between IN and CTIA or COL (the wiring bench of signoff/channel.toml).

| block | size (um) | area (um2) |
|---|---|---|
| crail_core | 199.40 x 169.33 | 33,764 |
| crail_buffer | 135.02 x 136.74 | 18,463 |
| crail_clamp | 54.20 x 72.86 | 3,949 |
| crail_inject | 30.90 x 31.00 | 958 |
| crail_levelup, each of seven | 94.80 x 15.50 | 1,469 |

![layout of crail_core](crail_core_layout.png)

crail_core, the OTA and the bank with its common-centroid array of 30 units in a ring of dummies.

![layout of crail_buffer](crail_buffer_layout.png)

crail_buffer, with both input pairs common-centroid and their end dummies, and the class-AB stacks beside the output devices they copy.

![layout of crail_clamp](crail_clamp_layout.png)

crail_clamp, with the clamp, its replica and the standby twin side by side in one orientation, the lift units under them and the gate bypass above.

![layout of crail_inject](crail_inject_layout.png)

crail_inject, with the test unit strapped as a bank unit.

![layout of crail_levelup](crail_levelup_layout.png)

crail_levelup, with the thin core-side inverters in their own well outside the thick-oxide marker.

## Linear range

The column slews at the same rate on every range, so the current up to which the slope holds within 1 % scales with the capacitor. doc/ranges.md, written by `make ranges`, gives each range's input capacitance and the current up to which every ramp holds its slope within 1 % of the reference ramp, at tt, ss_cold and ff_hot with a 3.0 V supply, on the channel with the extracted core.

| range | input capacitance at tt | linear to, every corner | next current run |
|---|---|---|---|
| 0.3 pF | 318 fF | 2.5 uA | 3.12 uA, 6.70 to 7.11 % |
| 0.6 pF | 331 fF | 5 uA | 6.25 uA, 6.69 to 6.89 % |
| 1.2 pF | 357 fF | 10 uA | 12.5 uA, 6.41 to 6.59 % |
| 2.4 pF | 381 fF | 20 uA | 25 uA, 15.6 to 23.3 % |

The input capacitance is that of IN without the feedback capacitor and the APD: the extracted core with the input pair's gate, the clamp, the 150 fF test capacitor and the 60 fF estimate for the bump pad. The table was written before the other blocks were drawn, and the drawn channel puts 32.8 fF of pad and route on IN in place of that estimate, so each input capacitance is about 27 fF lower, which only raises the feedback factor. `make ranges` has not been rerun on the drawn blocks. It adds to the APD's 1 pF in the noise gain and the feedback factor. The currents were run at 1, 5, 10, 12, 15, 20 and 25 times the reference, so the limit lies between the last two columns.

## Standby

With EN low the OTA and the buffer draw no current, every bias gate of both sits on its rail, the OTA output is held low and COL is released, so that channels in standby can share one column line. The output devices of the buffer hang from switched rails (a PMOS header and an NMOS footer), which settle at levels set by leakage in standby. The 5 uA of IBIAS is steered into the clamp's replica, where a matched twin takes 3 uA of it, so the replica keeps its 2 uA and the clamp holds IN as it does in operation. RST must be low in standby, because the reset switch would otherwise join IN to the held-low OTA output and the clamp would feed that path. crail_sequencer holds RST low while its standby field is set, and the level shifters hold every pin low while VDDD is absent.

After EN rises, the first frame has the slope of normal operation when EN rises 5 us or more before reset release. crail_sequencer holds the reset of a frame until 100 clock cycles after EN rose, and the first frame after its own reset until 100 cycles after RST_N rose, so RST_N must be held low until VDDD is present.

## Correlated double sampling

With the cds field set, SAMPLE strobes step_cycles after release in normal frames too, at the point of the first strobe of a test frame, and again at the end of the frame. The column converter then takes the difference, so the reset kT/C charge and the OTA offset drop out. The noise figure under Results excludes kT/C and holds as a figure of the channel only with cds set. Without it, each sample carries the reset noise of the selected capacitor, sqrt(kT C_k) referred to the input:

| range | kT/C at -40 C (e- rms) | at 27 C (e- rms) | at 125 C (e- rms) |
|---|---|---|---|
| 0.3 pF | 194 | 220 | 253 |
| 0.6 pF | 274 | 311 | 358 |
| 1.2 pF | 388 | 440 | 507 |
| 2.4 pF | 549 | 622 | 717 |

## Sequencer

crail_sequencer (rtl/crail_sequencer.sv) is clocked at 20 MHz. Its settings register is loaded serially on CLK while SEN is high, most significant bit first, 37 bits in all. A rising edge on START runs one frame, or the four frames of the test mode. doc/sequencer.md gives the full timing.

| port | direction | function |
|---|---|---|
| CLK | input | clock, 20 MHz |
| RST_N | input | active-low reset, asserted asynchronously, released through a two-flop synchroniser |
| SEN, SDI | input | shift enable and serial data of the settings register |
| START | input | starts a frame on its rising edge |
| RST, B[3:0], TESTEN, EN | output | to the channel pins through crail_levelup |
| SAMPLE | output | one-cycle strobe for the column converter |
| BUSY | output | frame in progress |

| field | bits | default | least value used | function |
|---|---|---|---|---|
| standby | [36] | 0 | | 1 puts the channel in standby (EN low, RST low, no frame) |
| cds | [35] | 0 | | 1 adds a SAMPLE strobe step_cycles after release in normal frames |
| reset_cycles | [34:27] | 20 | 20 | reset period in clock cycles |
| integrate_cycles | [26:11] | 1000 | 1, and step_length + 1 in test mode or with cds | integration period in clock cycles, up to 65535 (3.28 ms) |
| range | [10:9] | 0 | | feedback capacitor of a normal frame |
| test | [8] | 0 | | four test frames on C0 to C3 |
| step_cycles | [7:0] | 2 | 2 | test step delay, and first cds strobe, after release in clock cycles |

In a normal frame, RST is high for reset_cycles, B selects the range one cycle after the frame starts, and SAMPLE strobes integrate_cycles after release, one cycle before RST rises again, and with cds set also step_cycles after release. In test mode TESTEN rises with the range bits inside the reset, so the test plate charges to VTEST. SAMPLE strobes in the cycle before TESTEN falls, step_cycles after release, and again at the end of the frame. B and TESTEN change only while RST is high, apart from the test step itself.

![test-mode sequence](datasheet_sequence.png)

The test mode with the sequencer acting in ngspice, through XSPICE bridges at the 1.2 V level and the level shifters, on the transistor channel (the sequence bench at tt, blocks extracted). reset_cycles 20, integrate_cycles 20, step_cycles 8, VTEST 2.0 V.

## Switch gate exposure

Every gate that swings to VDD has a length of 0.6 um (NMOS) or 0.5 um (PMOS), the lengths at which the kit rates VGS to 3.3 V. At 3.6 V the range and reset switches at IN see more: the largest gate-source voltage printed by the overload bench is 3.54 V at ff_hot (3.6 V, 125 C). It is reached on the selected range switch, whose gate sits at VDD while the clamp holds IN near 0.1 V during an overload. At tt (3.3 V) the same figure is 3.19 V. A part that must run at 3.6 V for long periods needs this stress accepted against the kit's reliability data, which this project has not assessed.

## Test procedure

The feedback capacitances are checked in test mode, and the resistor method serves as the cross-check.

1. Hold VTEST at 2.0 V and load the settings with test = 1, reset_cycles 20, step_cycles 8 and integrate_cycles 20 or more.
2. Raise START. The sequencer runs four frames on C0, C1, C2 and C3.
3. In each frame, take COL at the first SAMPLE strobe (before the step) and at the second (end of the frame). The step of frame k is the second value less the first. The OTA offset and the reset pedestal are in both values and drop out of the difference.
4. The ratio of range k to the 2.4 pF range is step_3 / step_k.

| range | step at tt (mV) | step over the corners (mV) | ratio to 2.4 pF at tt (%) | ratio over the corners (%) | unit count (%) |
|---|---|---|---|---|---|
| C0, 0.3 pF | 1016.4 | 1015.6 to 1017.1 | 12.53 | 12.53 to 12.54 | 12.5 |
| C1, 0.6 pF | 508.6 | 508.2 to 508.9 | 25.05 | 25.04 to 25.05 | 25 |
| C2, 1.2 pF | 253.3 | 253.0 to 253.6 | 50.29 | 50.27 to 50.33 | 50 |
| C3, 2.4 pF | 127.4 | 127.3 to 127.5 | 100 |  | 100 |

The steps come from the sequence bench, with the sequencer acting and VTEST at 2.0 V, at tt, ss_cold and ff_hot. C_T is the same 150 fF MIM unit as the bank, so the steps hardly move with the MIM corner, and the ratios depend on the matching of the units and on the wiring of each range. A part passes when each ratio lies within 1 % of the ratio found by the resistor method below, the limit of the specification. The channel meets that with 0.314 % worst over the corners and 0.513 % worst over ten mismatch samples (the testmode bench, which steps VTEST from the bench). The ratios also lie within 0.65 % of the unit counts 2, 4, 8 and 16 at every corner, because the extracted wiring adds most to the smallest capacitor. A step missing or near zero on one range points to a broken range switch or plate.

Resistor method: with RST released and the range selected, draw the range's reference current from IN through 10 Mohm, measure V(IN), and take the current as (V(IN) - V_source) / 10 Mohm. The reference currents ramp COL at 0.42 V/us on every range, a twentieth or less of the range's linear current under Linear range.

| range | reference current | source through 10 Mohm |
|---|---|---|
| 0.3 pF | 0.125 uA | -0.45 V |
| 0.6 pF | 0.25 uA | -1.7 V |
| 1.2 pF | 0.5 uA | -4.2 V |
| 2.4 pF | 1 uA | -9.2 V |

The column slope over 0.95 to 2.15 V then gives C_k as current over slope. The ratio of each C_k to C_3 from this method is the reference for the test-mode ratios. It needs an external resistor and a precise source, which is why the test mode is used in production and the resistor method only on sample parts. Larger currents on the small ranges shorten the ramp and bring it nearer the buffer's slew limit, and a tester's pin capacitance at IN lowers the loop's feedback factor, which the short ramps feel first. The testmode bench, whose figures are quoted above, runs the method at 1 uA through 10 Mohm from -9.2 V on every range.

## Differential channel

crail_diff_channel integrates the signal APD on INS against a blind APD of the same array on INR, masked from light and on the same anode, and drives the column pair COLP and COLN. The difference COLP - COLN ramps up at I/C_k from zero, with the same ranges, swing and sequencer as the single-ended channel, and both inputs are held at VREF. The blind APD's dark current, VREF noise and supply steps reach both sides alike and leave the difference. The pins are those of crail_channel, with INS and INR in place of IN and COLP and COLN in place of COL.

### Results

From the clean-clone run of 7355946, signoff/diff.toml, with crail_ota_fd and its banks simulated from their schematics with estimated wire loads and the other blocks from their extracted layouts:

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

The differential loop crosses at 13.8, 13.7 and 11.1 MHz on 0.3 pF at tt, ss_cold and ff_hot, under the 15 MHz planned, and every row holds with it. The supply power at tt is 465 uW, with the OUTS buffer on 1.9 uA of reference and the OUTR buffer on 0.6 uA.

### Rejection and input capacitance

A step ΔV on VREF moves each output by ΔV (1 + C_IN/C_k), where C_IN is the capacitance on its input without the feedback capacitor, about 1.3 pF with the APD. Both inputs carry the same on-chip capacitance (each has a test unit, and the one on INR never steps), so with equal APDs the step leaves the difference. Two APDs whose capacitances differ by ΔC move the difference by ΔV·ΔC/C_k, which the matching of the array then sets:

| range | single-ended output per 10 mV on VREF | difference per 10 mV and 1 fF of ΔC | per 10 mV and 16 fF of ΔC |
|---|---|---|---|
| 0.3 pF | 51.4 mV | 33 uV | 0.53 mV |
| 0.6 pF | | 17 uV | 0.27 mV |
| 1.2 pF | | 8.3 uV | 0.13 mV |
| 2.4 pF | | 4.2 uV | 0.067 mV |

The single-ended figure is that of the rejection bench at tt on 0.3 pF. With equal APD models the difference moved by 0.12 % of it in the worst of ten mismatch samples at tt, and by 0.27 % of the single-ended response (25 uV) for a 10 mV step on VDD, in the clean-clone run of 7355946.

### Test procedure for the pair

1. Run the test mode as for the single-ended channel, and read each step on COLP - COLN. The ratios give the ranges of the INS bank.
2. The INR bank has no stepping unit. With both inputs open and range k selected, release RST and step VREF by 10 mV. Each output moves by 10 mV (1 + C_IN/C_k), and COLP - COLN by 10 mV·C_IN (1/C_kS - 1/C_kR), so a range of the INR bank that differs from its INS twin by x % moves the difference by about x % of the INS output's move times C_IN/(C_IN + C_k). The ranges of the two banks share one array of units, so a difference of more than a few tenths of a percent points to a broken unit, plate or switch.
3. On sample parts, run the resistor method on INS as for the single-ended channel, and once on INR with the current drawn from INR, where COLP - COLN then ramps down.

## Model

crail_channel_model (model/crail_channel_model.sv) is a real-number SystemVerilog model of the channel. It integrates the input current on C_k with the OTA's finite gain and transconductance, taken as tables against its output level, the input offset, the output range, the buffer's lag and slew, the clamp's onset and slope, reset towards the settled level, and the test charge C_T·VTEST. Its parameters are written by the model bench at each corner from runs of the extracted core (C_k, the node capacitances, the OTA tables), of crail_inject (C_T), of crail_buffer and of crail_clamp. The same bench runs the model and the transistors at 1 uA on 0.6 pF and at 10 uA on 2.4 pF and compares them (the model rows in the table above).
