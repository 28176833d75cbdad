# Sequencer

crail_sequencer (rtl/crail_sequencer.sv) runs the channel's reset and integration frames from a 20 MHz clock in the 1.2 V core domain. Every output comes straight from a flip-flop, so the level shifters to the 3.3 V pins see no combinational glitches. rst is high whenever no frame is integrating, so the integrator is held in reset while the sequencer is idle. In standby rst is low. sen, sdi and start are synchronous to clk and are sampled on its rising edge.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | clock, 20 MHz (50 ns) |
| rst_n | input | active-low reset, asserted asynchronously and released through a two-flop synchroniser |
| sen | input | shift enable of the settings register |
| sdi | input | serial data of the settings register |
| start | input | a rising edge starts one frame, or the four frames of the test mode |
| rst | output | channel reset, active high |
| b[3:0] | output | range bits B3 to B0, one-hot |
| testen | output | test capacitor enable |
| sample | output | one-cycle strobe for the column converter |
| busy | output | frame in progress |
| en | output | channel enable EN, high for operation and low in standby |

## Reset

While rst_n is low, every output is at its idle value (rst 1, b 0001, testen 0, sample 0, busy 0, en 1) and the settings register holds its defaults, so standby and cds are clear. The values are set asynchronously, so they hold before the clock runs. The sequencer leaves reset on the second rising clock edge after rst_n rises, and its first release comes 100 cycles (5 µs) or more after that edge, as after standby (see Standby). A reset asserted during a frame raises rst and sets b in the same instant, so the result of that frame is lost.

## Settings register

The settings register is 37 bits long. While sen is high, it shifts one bit from sdi on every rising clock edge, most significant bit first, so the first bit sent is standby and the last is step_cycles[0]. The register keeps the last 37 bits shifted in, so a load sends exactly 37. Shifting is ignored while busy is high, and a frame runs on the register as it stands when start is seen, so a load must end before start rises.

| field | register bits | position in the load | default | least value used | function |
|---|---|---|---|---|---|
| standby | [36] | bit 1 | 0 | | 1 puts the channel in standby (en low) |
| cds | [35] | bit 2 | 0 | | 1 adds a sample after release in normal frames |
| reset_cycles | [34:27] | bits 3 to 10 | 20 | 20 | reset period in clock cycles |
| integrate_cycles | [26:11] | bits 11 to 26 | 1000 | 1, and step_length + 1 in test mode or with cds | integration period in clock cycles, up to 65535 (3.28 ms) |
| range | [10:9] | bits 27 and 28 | 0 | | feedback capacitor of a normal frame, b = 1 << range |
| test | [8] | bit 29 | 0 | | 1 selects the test mode |
| step_cycles | [7:0] | bits 30 to 37 | 2 | 2 | delay of the test step, and of the first cds sample, after release in clock cycles |

A value below its least value is raised to it when the frame runs. The register keeps the value that was shifted in. The clamped values are written below as reset_length, integrate_length and step_length.

For example, standby 0, cds 0, reset_cycles 20, integrate_cycles 40, range 1, test 1 and step_cycles 4 is the word 0x0A0014304 (binary 0 0 0001_0100 0000_0000_0010_1000 01 1 0000_0100), sent from its left end.

## Normal frame

A frame starts at the first rising clock edge E at which start is high after having been low. start is ignored while busy is high. busy rises at E and rst is already high. One cycle later, b moves to 1 << range. rst falls reset_length cycles after E, which is the release R. sample is high for the one cycle that begins integrate_length cycles after release, and the column converter takes COL during that cycle, so the integration time is integrate_length × 50 ns. At the end of that cycle rst rises and busy falls. testen stays low throughout.

| clock edge | rst | b | testen | sample | busy |
|---|---|---|---|---|---|
| E | 1 | previous | 0 | 0 | rises |
| E + 1 | 1 | 1 << range | 0 | 0 | 1 |
| R = E + reset_length | falls | 1 << range | 0 | 0 | 1 |
| R + integrate_length | 0 | 1 << range | 0 | rises | 1 |
| R + integrate_length + 1 | rises | 1 << range | 0 | falls | falls |

b keeps its value after the frame and moves again only at the next start. Because it moves only one cycle after E, rst is high for at least one cycle before and reset_length − 1 cycles after every change of b.

### Correlated double sampling

With cds set, sample also strobes in the cycle that begins step_length − 1 cycles after release, the same point of the frame as the first sample of a test frame. The column converter takes the end sample minus this one, which removes the reset kT/C charge and the OTA offset (R31). integrate_length is then at least step_length + 1, so the two strobes never merge. Test frames are the same with cds set or clear.

| clock edge | rst | sample |
|---|---|---|
| R + step_length − 1 | 0 | rises |
| R + step_length | 0 | falls |
| R + integrate_length | 0 | rises |
| R + integrate_length + 1 | rises | falls |

## Test mode

With test set, one start runs four frames on C0, C1, C2 and C3 in that order. The tester holds VTEST at a DC level (2.0 V) for the whole sequence. Each frame begins with reset_length cycles of rst high, counted from E for the first frame and from the rising edge of rst for the others. One cycle into that reset, b selects the frame's capacitor and testen rises, so the test plate charges to VTEST while the integrator is in reset. step_length cycles after release, testen falls. The plate is then grounded and draws C_T·VTEST from IN, which steps COL up by C_T·VTEST/C_k. This fall is the only change of b or testen that occurs with rst low.

sample strobes twice in each test frame: once in the cycle before testen falls and once at the end of the frame.

| clock edge | rst | b | testen | sample |
|---|---|---|---|---|
| F (E, or rst rising) | 1 | previous | previous | 0 |
| F + 1 | 1 | 1 << k | rises | 0 |
| R = F + reset_length | falls | 1 << k | 1 | 0 |
| R + step_length − 1 | 0 | 1 << k | 1 | rises |
| R + step_length | 0 | 1 << k | falls | falls |
| R + integrate_length | 0 | 1 << k | 0 | rises |
| R + integrate_length + 1 | rises | 1 << k | 0 | falls |

busy stays high through all four frames and falls when rst rises at the end of the C3 frame. integrate_length must leave the column time to settle after the step. The bench leaves 28 cycles (1.4 µs) or more.

### Use of the two samples

For each frame k, the tester takes the column step as the second sample minus the first, and the ratio of range k to the 2.4 pF range as step_3/step_k. The first sample is taken after release, so it already holds the OTA offset and the charge of the reset switch, and the difference removes both. A baseline of VREF in its place would carry the offset into every step, and an offset of 2.6 mV (1σ) would put the C0 ratio 1.8 % off (R22).

## Standby

en is low while the standby field is set, which puts the channel's OTA and buffer out of operation and releases COL (R32). en follows the field on the first rising clock edge at which sen is low, so it holds its level while a load shifts bits through the field. In standby rst is low, as it is while VDDD is absent, because the reset switch would otherwise join IN to the OTA output, which standby holds low, and the clamp would feed that path with about 23 uA. testen, sample and busy are low, start is ignored and b keeps its last value. rst falls on the first edge after en and rises again on the first edge after en rises. The settings register can still be loaded, and a load that clears standby raises en on the first edge after sen falls.

The channel meets its normal slope only when reset is released 5 µs or more after EN rises. The sequencer therefore counts cycles from the edge W at which en rises, or at which the sequencer leaves reset, and no release comes before W + 100 (5 µs). A frame started earlier keeps rst high until then, so its first release comes at the later of E + reset_length and W + 100. The following frames of a test sequence are not delayed.

Because en is high in reset and the count restarts when the sequencer leaves it, the first release after any reset, including one asserted in standby and the one at power-up, waits for the channel. At power-up EN rises with VDDD, and rst_n must be held low until VDDD is up, which the sequencer's own flip-flops need anyway.

## Co-simulation

In the channel and sequence benches, benches/logic/crail_sequencer_cosim.sv runs the sequencer in Icarus inside ngspice (d_cosim, built by `make logic`), and benches/logic/sequencer.spi bridges it at the 1.2 V core level. rst, b, testen and en reach the channel's pins through crail_levelup. The output vector is, from its left bit, rst, b3, b2, b1, b0, testen, sample, busy and en. scripts/logic_stimulus.py writes the sources of clk, rst_n, sen, sdi and start for one set of fields, and the settings files of both benches have standby and cds clear, with the frame starting at 2125 ns. The first release waits for the wake, so in both benches it comes at 5125 ns, 100 cycles after the sequencer leaves reset. The sequence bench takes a sine clock (`--clock sine`), which sets no breakpoints in the solver. Its rising edges pass mid-supply at the same times as those of the pulse clock, but the sequencer sees each one at the first time point after it, up to one maximum step (20 ns) late, and always before the data moves on the falling edge.

## Verification

The sequencer is simulated in Icarus Verilog by two benches, which scripts/logic_bench.py compiles and runs as the command bench logic (`signoff sim signoff/crail.toml logic --corner tt`).

benches/logic/crail_sequencer_tb.sv runs the sequencer on the channel model (model/crail_channel_model.sv) with its built-in parameters. It loads the settings serially and checks the reset and integration lengths in clock cycles, the clamped values, the test step delay, the order C0 to C3 and the two samples of every test frame, and that b and testen move only inside the reset (the test step aside). Test runs are made with OTA offsets of 0 and ±5 mV in the model, and each step ratio step_3/step_k must equal loop_capacitance(k)/loop_capacitance(3) of the model within 0.1 %. The input current is zero in the test runs. A normal frame on the 1.2 pF range at 100 nA checks the time of sample and the column slope against the model (within 0.5 %), and is repeated after random bits are shifted in during the frame. With cds clear a normal frame must strobe once. With cds set the same frame must strobe twice, at R + step_length − 1 and R + integrate_length, and the slope between the two samples must match the model within 0.5 %. A test sequence with cds set must keep the test frame timing and ratios. Every wait is bounded in clock cycles, so a sequencer that stops or a model that never moves ends with failures.

The standby runs load standby, then start twice, and 20 µA flows into IN. No frame may start, and on every cycle with en low testen, sample and busy must be low, and rst low from the second such cycle on. A second load that keeps standby must leave en low on every cycle of the load. A third load clears standby, start follows it at once, and the frame must release exactly at the later of E + reset_length and W + 100. Every release of the whole bench is checked to come 100 cycles or more after en last rose or after the sequencer left reset, and the least such gap is printed. The first test sequence starts before that count is full, so its first release must come exactly 100 cycles after the sequencer left reset.

The model takes EN as an input. While EN is low its OTA and buffer are off, so the OTA delivers no current to CTIA and COL keeps its value, and the output driven is low. IN and CTIA then move only with the input charge and the clamp current, so under a current IN settles where the clamp holds it, at clamp_onset − I/clamp_slope. The model counts every reset release that comes with EN high within wake_time (5 µs) after EN rose, in early_releases, and prints it. A release with EN low starts no frame and is not counted. An EN that is high from the start is taken as awake. In standby the bench checks that driven is low, that COL has not moved and that IN is within 5 mV of the clamp level, and after standby it checks the slope of the first frame. The model on the sequencer must count no early release, and a second model driven by the bench must count the release 4 µs after EN rose and not the one with EN low.

benches/logic/crail_sequencer_reset_tb.sv starts with every input and flip-flop unknown, asserts rst_n before the clock runs, and checks every output for x or z during reset, for 100 cycles after release, and 20 further resets asserted at random points of test-mode runs and of standby. en is one of the outputs checked, and it must be high after each reset. Every fall of rst with en high must come 102 cycles or more after rst_n rose (the two cycles of the synchroniser and the 100 of the wake), and each one earlier counts as a failure, as does a run with no release at all. scripts/logic_bench.py adds these failures to those of the first bench.

| figure | result | limit |
|---|---|---|
| logic.failures | 0 | 0 |
| logic.unknown_outputs | 0 | 0 |

With the model's built-in parameters and an offset of ±5 mV, the ratios from the two samples differ from the model's by less than 0.0001 %, while a VREF baseline would put them 3.5 % off on C0. The script also takes a parameter file of the model bench (`python3 scripts/logic_bench.py --params FILE`). With the files that the model bench wrote at tt, ss_cold and ff_hot, the bench passed with ratio errors of 0.003 % or less and slope errors of 0.006 % or less before standby and cds were added, and these runs have not been repeated since. tests/faults/test_mode_skips_c2.patch removes the C2 frame, and the bench then reports 17 failures.
