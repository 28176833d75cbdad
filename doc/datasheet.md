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

  CLK, RST_N, SEN, SDI, START --[crail_sequencer, 1.2 V]--[crail_levelup x6]-- RST, B0..B3, TESTEN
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

RST, B0 to B3 and TESTEN are driven from crail_sequencer through crail_levelup. The sequencer pins are listed under Sequencer below.

## Operating conditions

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| input current, linear | 0.02 | | 10 | uA |
| output swing, linear | 0.8 | | 2.3 | V |
| column load | | 2 | | pF |
| clock | | 20 | | MHz |

The OTA and the bank switches need VDD of 3.0 V or more for their headroom. On a pin-supply-first power-up the level shifters hold RST, B0 to B3 and TESTEN low until VDDD is present (doc/levelup_crossing.md).

## Results

RESULTS_TABLE

## Curves

![ramps on each range](datasheet_ramps.png)

Constant-current ramps through 10 Mohm from -9.2 V on each range (the testmode bench at tt, core extracted).

![slope error against current](model_linearity.png)

Slope error against the slope at 1 uA on the same range, from 20 nA to 20 uA, computed by the model with its tt parameters (`make model-sweep`, doc/model_linearity.txt). The model's slope agrees with the transistors within the figures of the model rows above. Above 10 uA it is not compared with the transistors, and the linearity20 bench reads 1.06 to 3.10 % at 20 uA on 2.4 pF where the model reads 0.33 %. The rise on the small ranges at high current comes from the buffer slew and, on 0.3 pF, from the settling of the loop at the start of the swing.

![input noise density](datasheet_noise.png)

Input-referred noise density on the 0.3 pF range (the noise bench at tt, core extracted). ngspice has no periodic noise analysis, so this is a .noise estimate with the integrator held by a noiseless 1 Gohm, excluding reset kT/C and APD shot noise.

![overload and recovery](datasheet_overload.png)

A 1 uA cycle, 20 uA for 5 us, reset, and 1 uA again, on 2.4 pF (the overload bench at tt, core extracted). The clamp holds IN near 0.1 V, and the cycle after the overload has the same slope as the one before it.

![layout of crail_core](crail_core_layout.png)

crail_core, the drawn OTA and bank (197.85 x 164.33 um).

## Sequencer

crail_sequencer (rtl/crail_sequencer.sv) is clocked at 20 MHz. Its settings register is loaded serially on CLK while SEN is high, most significant bit first, 35 bits in all. A rising edge on START runs one frame, or the four frames of the test mode. doc/sequencer.md gives the full timing.

| port | direction | function |
|---|---|---|
| CLK | input | clock, 20 MHz |
| RST_N | input | active-low reset, asserted asynchronously, released through a two-flop synchroniser |
| SEN, SDI | input | shift enable and serial data of the settings register |
| START | input | starts a frame on its rising edge |
| RST, B[3:0], TESTEN | output | to the channel pins through crail_levelup |
| SAMPLE | output | one-cycle strobe for the column converter |
| BUSY | output | frame in progress |

| field | bits | default | least value used | function |
|---|---|---|---|---|
| reset_cycles | [34:27] | 20 | 20 | reset period in clock cycles |
| integrate_cycles | [26:11] | 1000 | 1 | integration period in clock cycles, up to 65535 (3.28 ms) |
| range | [10:9] | 0 | | feedback capacitor of a normal frame |
| test | [8] | 0 | | four test frames on C0 to C3 |
| step_cycles | [7:0] | 2 | 2 | test step delay after release, in clock cycles |

In a normal frame, RST is high for reset_cycles, B selects the range one cycle after the frame starts, and SAMPLE strobes integrate_cycles after release, one cycle before RST rises again. In test mode TESTEN rises with the range bits inside the reset, so the test plate charges to VTEST. SAMPLE strobes in the cycle before TESTEN falls, step_cycles after release, and again at the end of the frame. B and TESTEN change only while RST is high, apart from the test step itself.

![test-mode sequence](datasheet_sequence.png)

The test mode with the sequencer acting in ngspice, through XSPICE bridges at the 1.2 V level and the level shifters, on the transistor channel (the sequence bench at tt, core extracted). reset_cycles 20, integrate_cycles 20, step_cycles 8, VTEST 2.0 V.

## Switch gate exposure

Every gate that swings to VDD has a length of 0.6 um (NMOS) or 0.5 um (PMOS), the lengths at which the kit rates VGS to 3.3 V. At 3.6 V the range and reset switches at IN see more: the largest gate-source voltage printed by the overload bench is GATE_EXPOSURE at ff_hot (3.6 V, 125 C), when the clamp holds IN near 0.1 V with RST high. At 3.3 V the exposure stays within the rating. A part that must run at 3.6 V for long periods needs this stress accepted against the kit's reliability data, which this project has not assessed.

## Test procedure

The feedback capacitances are checked in test mode, and the resistor method serves as the cross-check.

1. Hold VTEST at 2.0 V and load the settings with test = 1, reset_cycles 20, step_cycles 8 and integrate_cycles 20 or more.
2. Raise START. The sequencer runs four frames on C0, C1, C2 and C3.
3. In each frame, take COL at the first SAMPLE strobe (before the step) and at the second (end of the frame). The step of frame k is the second value less the first. The OTA offset and the reset pedestal are in both values and drop out of the difference.
4. The ratio of range k to the 2.4 pF range is step_3 / step_k.

| range | expected step at VTEST 2.0 V (mV) | expected ratio to 2.4 pF |
|---|---|---|
STEP_TABLE

The step scales as C_T·VTEST/C_k, so the absolute steps follow the MIM corner (about 10 % between cap_bcs and cap_wcs), while the ratios depend only on the matching of the units. A part passes when each ratio lies within 1 % of the ratio found by the resistor method below, the limit of the specification. The channel meets that with TEST_RATIO worst over the corners and TEST_RATIO_MISMATCH worst over ten mismatch samples (the testmode bench).

Resistor method: with RST released and the range selected, force about 1 uA into IN through 10 Mohm from -9.2 V, measure V(IN), and take the current as (V(IN) + 9.2 V) / 10 Mohm. The column slope over 0.95 to 2.15 V then gives C_k as current over slope. The ratio of each C_k to C_3 from this method is the reference for the test-mode ratios. It needs an external resistor and a precise source, which is why the test mode is used in production and the resistor method only on sample parts.

## Model

crail_channel_model (model/crail_channel_model.sv) is a real-number SystemVerilog model of the channel. It integrates the input current on C_k with the OTA's finite gain and transconductance, taken as tables against its output level, the input offset, the output range, the buffer's lag and slew, the clamp's onset and slope, reset towards the settled level, and the test charge C_T·VTEST. Its parameters are written by the model bench at each corner from runs of the extracted core (C_k, the node capacitances, the OTA tables), of crail_inject (C_T), of crail_buffer and of crail_clamp. The same bench runs the model and the transistors at 1 uA on 0.6 pF and at 10 uA on 2.4 pF and compares them (the model rows in the table above).
