Design review
=============

The plan of the channel was reviewed before design work by hand calculation of concrete cases: headroom, range, stability and start-up at the worst corner, budgets, and CPU time. Each finding below carries the failing case, its severity, the fix taken into the design and the bench or run that covers it. Findings R14 to R16 came later, the first from a channel simulation and the other two from a second reading of the plan, and were treated in the same way. R17 to R20 came from a reading of the built netlists and waveforms of a sign-off run, R24 and R25 from a review of the layout plan, R26 from the first simulation of the extracted core, R27 from the first stability run with mismatch samples at every corner, R28 to R32 from a review of the extracted core and of the finished channel, and R33 to R37 from a review of the plan of the differential channel. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With only a 100 Gohm hold across the bank, 35 pA of leakage at ff_hot moves OUT by 3.5 V, so loop gain and noise would be read on a saturated OTA and could pass falsely.
     - row passes falsely
     - A noiseless 1 Gohm hold (530 Hz pole on 0.3 pF) with 0.75 nA of bench current sets OUT near 1.55 V. The noise and stability benches fail when OUT lies outside 0.95 to 2.15 V.
     - noise, stability
   * - R2
     - Both loops closed inside their blocks, so no bench could break them for a phase margin.
     - row cannot be measured
     - crail_core has INM apart from IN and crail_buffer has INN. Both are joined in crail_channel.
     - stability
   * - R3
     - Buffer slew budgeted as quiescent current over load. A Miller-compensated buffer slews at tail over Cc, 3.5 to 7 V/us in a single-pair region at ss_cold against the 4.2 V/us ramp of 10 uA on 2.4 pF, and its lag jumps at the pair hand-over.
     - linearity margin
     - Tail over Cc of 8.5 V/us or more in each single-pair region, and a constant summed tail current.
     - stability (buffer_slew_v_per_us, buffer_lag_change_mv), linearity at 10 uA
   * - R4
     - A 20 uA run among the binding currents sags IN by hundreds of mV and voids the whole linearity run.
     - false misses of binding rows
     - Binding figures cover 20 nA to 10 uA. The stretch runs in its own bench.
     - linearity, linearity20
   * - R5
     - On 0.3 or 0.6 pF at 1 uA the output passes the top of the swing before 1 us after release, so the recovery slope cannot be fitted.
     - row cannot be measured
     - The overload bench runs on 2.4 pF.
     - overload
   * - R6
     - A replica on rhigh moves the clamp onset to 0.17 V at ff_hot, and a replica in strong inversion takes more of the margin.
     - clamp margin
     - Replica source on rppd, replica inversion coefficient 3 or less (1.9 at ss_cold).
     - overload_clamp at every corner and under mismatch, planted clamp fault
   * - R7
     - Flicker of minimum-length thick-oxide fold sinks gives about 430 e- in all against 400 e-.
     - noise row missed
     - Fold sinks of 80 um2 each. The OTA alone was run in .noise before the channel (20.6 uV rms at tt, 11.2 uV of it flicker).
     - noise
   * - R8
     - A 1 Mohm reference with 1 V of compliance moves the current by 0.25% between ranges, which the test step does not see.
     - ratio margin
     - 10 Mohm from -9.2 V, and the charge integrated from the measured source voltage.
     - testmode and its mismatch row
   * - R9
     - At 10 uA on 2.4 pF the fit window opens 36 ns after release, and a 10 MHz loop needs 110 ns to settle to 0.1%.
     - linearity margin
     - Loop of 20 MHz or more on 2.4 pF and 15 MHz on 0.3 pF at every corner.
     - stability (ota_ugf_mhz_mode1, ota_ugf_mhz_mode2), linearity at 10 uA
   * - R10
     - The level shifters' worst case (ss, -40 C, 1.08 V core, 3.6 V pins) lies in no CI corner.
     - breaks a function
     - crail_levelup has pull-downs of 6 um at L 0.45 um against 0.3/3 um cross-coupled PMOS, a current ratio of about 15 at that crossing. It switches there in 3.36 ns rising and 2.80 ns falling, and still switches with a 0.80 V core. It holds its output low while the core supply is absent. See crail_levelup-sizing.md and doc/levelup_crossing.md.
     - make levelup-crossing (benches/levelup.sp at ss_cold_hv, ss_hot and the three CI corners), channel and sequence benches through the shifters
   * - R11
     - Neither planted circuit fault moved a figure of the model.
     - requirement unmet
     - The second circuit fault builds C1 from three units in crail_bank and in the layout script (R21).
     - faults bank_c1_three_units_channel and bank_c1_three_units_model
   * - R12
     - Switch and enable gates see up to 3.6 V at ff_hot, above the 3.3 V rating of short HV devices.
     - reliability margin
     - L of 0.6 um (NMOS) and 0.5 um (PMOS) wherever a gate swings to VDD. The overload bench prints the largest switch gate-source voltage, 3.54 V at ff_hot, and the datasheet states the exposure.
     - overload (switch_vgs_max_v), doc/datasheet.md
   * - R13
     - Reset was to bring IN within 1 mV of VREF, but the untrimmed OTA offset is about 2.6 mV sigma.
     - budget cannot hold as written
     - The reset target is the settled level, not VREF. The recovery row compares each cycle with a reference cycle at equal times.
     - overload
   * - R14
     - Plate reset to VREF after a full swing dumps 2.1 pF from 3.3 V onto OUT when RST rises, and IN fell to -0.32 V (excursion 1.17 V against 1.0 V).
     - row missed
     - Each plate-reset switch shorts its plate to OUT, so an unselected capacitor never holds charge. The bank lost its VREF port.
     - overload at every corner
   * - R15
     - The linearity fit ended at 2.15 V, so a slope that drops above 2.2 V at 10 uA would go unseen although the swing is 1.5 V.
     - row passes falsely
     - Slopes are fitted over 0.95 to 2.15 V and again over 2.15 to 2.30 V, and each is held to 1% of the whole-window slope at 1 uA. A ramp that stops short of 2.30 V fails the run. The input-change row keeps the 10% to 90% window.
     - linearity, linearity20, test_linearity.py
   * - R16
     - A recovery slope fitted over 2.2 us averages a 4% error at 1 us after release, fading with 0.3 us, down to about 0.3%.
     - row passes falsely
     - Both cycles are fitted over consecutive 0.2 us windows from exactly 1 us after release to the top of the swing, compared window by window, and the worst is reported.
     - overload, test_overload.py
   * - R17
     - The column buffer's lag behind a 4.2 V/us ramp changed by 16.0 mV (tt), 15.6 mV (ss_cold) and 19.4 mV (ff_hot) over 0.95 to 2.3 V, because the lag dipped where both input pairs conducted. It was nearly all of the 0.61 % linearity figure and left the 10 uA ramp 11.8 mV from a straight line at tt.
     - linearity margin
     - The pair hand-over moved below VREF (0.5 V at tt, 0.64 V at ss_cold, 0.3 V at ff_hot), so the NMOS pair carries the whole steered tail over the signal range. The lag changed by 4.79, 6.47 and 4.28 mV, and the 10 uA ramp lay within 1.44 mV of a straight line at every corner, with 444.7 uW at tt, under the 450 uW allowed for this repair. After R27 the lag changes by 3.82, 5.05 and 4.13 mV, the 10 uA ramp lies within 1.56 mV, and the supply power is 485.0 uW. See crail_buffer-handover-lag.md.
     - stability (buffer_lag_change_mv), linearity (line_deviation_1u_mv, line_deviation_10u_mv, release_step_10u_slope_error_pct), power
   * - R18
     - Buffer phase margin 62.0 degrees at ff_hot with the input at 1.2 V, and about 59.7 degrees in the worst of ten mismatch samples at tt.
     - stability margin
     - Narrower class-AB stack devices and 155 um Miller resistors gave at least 69.97 degrees at every corner and level. Mismatch samples at ss_cold later showed that this was not enough, and the stacks and resistors were changed again (R27).
     - buffer_stability, buffer_stability_mismatch (ten samples)
   * - R19
     - The buffer's pair offsets move the hand-over and its lag, and linearity had no mismatch run (0.24 to 0.73 % over ten samples before the R17 repair).
     - linearity margin
     - A project row. Ten samples at tt and 3.0 V give 0.217 to 0.300 %.
     - linearity_mismatch (ten samples)
   * - R20
     - Stretch linearity at 20 uA was 4.6 % at ff_hot, bound by the buffer's 9.1 V/us slew against an 8.3 V/us ramp.
     - stretch row missed
     - The NMOS pair alone slewed at 12.9 V/us or more, which gave 0.50 to 0.69 % on the schematic (11.3 V/us or more after R27). With the extracted core the row reads 1.01 to 3.27 %, now bound by the slower CTIA loop (R26). It stays missed and gates nothing. See crail_buffer-stretch-slew.md.
     - linearity20
   * - R21
     - Once the core is drawn the channel simulates the extracted core, so a C1 slip in the bank schematic alone fails only LVS, and the model's C1 (from the extraction) stays right.
     - planted fault not caught
     - The planted fault builds C1 from three units in crail_bank and in layout/crail_core.py alike, so LVS still matches. With it the channel's gain error is 30.6 % and the model's own slope error 30.3 % at tt, against 3 % (signoff sim of channel and model on a patched copy).
     - faults bank_c1_three_units_channel (gain_typ) and bank_c1_three_units_model (model_gain_typ)
   * - R22
     - With SAMPLE only at the end of a test frame the tester's baseline is VREF, and 2.6 mV of OTA offset puts the C0 ratio 1.8 % off for a 1 sigma part.
     - test ratio missed on real parts
     - crail_sequencer strobes SAMPLE one cycle before TESTEN falls and at the end of the frame, and the ratios come from the differences. With +5 and -5 mV of offset in the model the ratios hold within 0.003 % (0.1 % allowed), where a VREF baseline would be about 3.5 % off on C0.
     - sequencer_bench (logic.failures), sequence bench (column steps with the transistors)
   * - R23
     - The model row at 1 uA on 0.6 pF barely sees the OTA gain (50 dB instead of 70 dB moves it by 1 %), and C_T cannot come from the core, which holds no injector.
     - model unverified where it is used
     - The model bench takes C_k and the node capacitances from an ac run of the extracted core on each range, C_T from a run of crail_inject, and the OTA's gm and gain as tables against its output level. Model and transistors differ by 0.079 to 0.090 mV in the input change at 10 uA on 2.4 pF (0.3 mV allowed) and by 0.150 to 0.220 % in the slope over 2.15 to 2.30 V (0.5 % allowed).
     - model, model_input_change, model_top_slope
   * - R24
     - On the selected range X_k is IN while every unselected plate follows OUT, so 100 um of X0 at minimum TopMetal1 space beside X1 adds about 8 fF, 2.7 % on 0.3 pF.
     - gain margin
     - A VSS TopMetal1 mesh between the top plates, VSS Metal3 shields between the X buses and VSS Metal4 over them. One channel's buses pass under a 1 um OUT strap at the east dummy column, with a VSS Metal4 plate between. The extracted capacitance between IN and OUT is 307.4, 612.8, 1223.8 and 2445.2 fF against 303.3, 606.5, 1212.9 and 2425.7 fF on the schematic (tt), and gain_typ is 1.97 %. See crail_bank-plate-coupling.md.
     - core bench (c_in_out_ff_range0 to 3), core_gain, gain_typ
   * - R25
     - A dummy MIM with its top plate on VSS, or a pair dummy sharing diffusion with a fold node, is an extra device to LVS, and dummies in the schematic would put 4.5 pF on OUT.
     - LVS fails
     - Every dummy MIM has both plates on OUT. The input pair's end dummies share the tail diffusion and sit in the tail well, so all four terminals are on tail. LVS drops them.
     - lvs of crail_core
   * - R26
     - The drawn bank loads OUT with 454 fF of wiring to VSS and, through the unselected capacitors, with the 136 to 281 fF from each X bus to its shields. The CTIA loop then crosses at 5.7 MHz on 0.3 pF and 14.0 MHz on 2.4 pF at tt (18.97 and 28.2 MHz on the schematic), under the 15 and 20 MHz of R9. The extracted core also fails Newton, gmin and source stepping.
     - linearity margin
     - No change to the core. Every binding row is met on the extracted core (linearity 0.314 % worst, input change 0.66 mV), and the CTIA phase margin rose to 74.7 degrees or more. The noise and stability benches take their operating point from a 3 ms transient where stepping fails, and start from node guesses. Two of the ten mismatch samples of the stability bench, and the ff_cold crossing, lost an operating point until each point of that bench ran in its own ngspice process, with a second step where one still stops. See crail_core-out-loading.md and crail_core-extracted-operating-point.md.
     - stability (ota_ugf_mhz_mode0 to 3), linearity, linearity20
   * - R27
     - With every operating point converged, ten mismatch samples at ss_cold gave a buffer margin under 60 degrees in five samples, 28.7 degrees in the worst at 2.2 V, and ff_hot 61.5 degrees. The class-AB stacks of 0.7 to 0.9 um2 devices spread the output current from 7.6 to 28.1 uA, and a high one lifts the loop gain above the Miller zero to a shelf near 0 dB at ss_cold, so the loop crossed at 47.7 MHz in place of 22.4 MHz.
     - stability margin
     - The class-AB stacks run at 2 uA with four times the width, which halves their vt mismatch, and the Miller resistors are 130 um (about 34 kohm). The quiescent output current rose from 17.8 to 26.7 uA at tt, and the supply power to 485.0 uW. buffer_stability_mismatch now runs its ten samples at tt, ss_cold and ff_hot. See crail_buffer-mismatch-margin.md.
     - buffer_stability_mismatch (ten samples at each corner), stability crossings
   * - R28
     - The first drawing puts 1.13 pF on OUT with no range selected (wiring to VSS under and beside the plates, the MIM dummies with both plates on OUT, and the X buses of the unselected capacitors in series with them), against 35 fF on the schematic. The CTIA loop crosses at 5.7 MHz on 0.3 pF, and a tester's pin capacitance at IN would make the resistor method read the small ranges high.
     - linearity and test margin
     - The bank is redrawn without VSS metal over, under or beside OUT, with spacing in place of shields and every MIM dummy on VSS. Extracted at tt with no range selected, OUT carries 238.8 fF, IN 28.7 fF and each X bus 4 % or less of its capacitor. The loop crosses at 10.6 to 15.4 MHz on 0.3 pF and 18.6 to 25.7 MHz on 2.4 pF, under the 15 and 20 MHz of R9 on 0.3 pF at tt and ff_hot and on 2.4 pF at ff_hot. Wider input pairs or more tail current, tried as three attempts, cost the reset margin or the power, so the budget stays missed and printed. gain_typ rose from 1.97 to 2.56 %, because the unshielded X buses couple about 1 fF more to C1. make ranges records each range's input capacitance and linear current. See crail_core-bank-wiring.md and crail_ota-loop-crossing.md.
     - core bench (c_out_ff, c_in_ff, c_x_vss_ff_range0 to 3), stability (ota_ugf_mhz_mode0 to 3), make ranges (doc/ranges.md)
   * - R29
     - Supply power is 485 uW at tt, 3 % under the 500 uW row, and 553 uW at ff_hot.
     - power margin
     - Fold sinks at 30 uA in place of 40 uA and a 2.5 uA buffer reference in place of 5 uA. Supply power is 415.4 uW at tt, 354.4 uW at ss_cold and 476.2 uW at ff_hot, with the buffer's margin under mismatch at 69.0 degrees or more and the noise at 211.5 e-.
     - power, power_margin (450 uW at tt), power_corners (printed), buffer_stability_mismatch, noise_stretch
   * - R30
     - The stability bench broke the CTIA loop through an ideal follower from IN to INM, so the input pair's gate no longer loaded IN and the feedback factor on 0.3 pF was read about 5 % high.
     - margin read optimistic
     - A copy of the INM device, with its source and well following the pair's tail and its drain following the fold node, loads IN while the loop is broken. The 0.3 pF crossing reads 6.6 % lower on the first drawing (5.36 against 5.74 MHz at tt).
     - stability
   * - R31
     - The noise row excludes reset kT/C, about 220 e- on 0.3 pF at 27 C, which only a second sample after release removes, and normal frames sampled once.
     - noise figure not reachable in use
     - A cds field makes SAMPLE strobe step_cycles after release in normal frames too. The datasheet gives kT/C for each range and states that the noise figure holds with cds set.
     - sequencer_bench (both strobes in normal and test frames), doc/datasheet.md
   * - R32
     - With VDDD absent the level shifters hold every pin low, so the channel powered up active with no range selected, and nothing held IN once its bias was cut.
     - power-up and standby behaviour
     - An EN pin, driven by the sequencer through crail_levelup, puts the OTA and buffer out of operation with their bias gates on the rails and COL released behind a header and footer. IBIAS is steered into the clamp replica, whose switched twin keeps it at 2 uA. The sequencer holds RST low in standby, because the reset switch would join IN to the held-low OTA output. Standby power is 16.5 uW at tt, IN stays within 0.743 V of VREF under 20 uA, COL leaks 0.61 nA at most at ff_hot, and the first frame after EN rises 5 us before release keeps its slope within 0.0001 %. The buffer's output header costs it about 1.5 degrees of margin.
     - standby_power, standby_clamp, standby_col_leakage, wake_slope (standby bench at every corner), sequencer_bench, sequencer_reset
   * - R33
     - A test unit on INS alone leaves 150 fF more on INS than on INR, so a 10 mV VREF step moves OUTS - OUTR by about 5 mV on 0.3 pF, nine times the 0.55 mV that 1 % of the single-ended channel's response allows. A bump with no APD on INR would leave 1.15 pF of difference.
     - rejection fails
     - A second crail_inject on INR with TESTEN held low, mirror-image wiring in crail_diff_channel, the blind APD model on INR in every bench, and the rejection against an input capacitance difference in the datasheet. The differential core is not drawn yet, so no extracted input capacitance difference is printed.
     - vref_rejection, vdd_rejection and their ten-sample rows (rejection bench, against the single-ended channel in the same run), dark_current and dark_current_mismatch
   * - R34
     - Under 20 uA on INS the tail follows INS down, so the common-mode loop sees a low common mode. A load that it could raise above its fold sink would drive OUTR to the top of its swing and lift INR by up to 1.4 V on 2.4 pF.
     - overload fails on INR
     - The controlled half of each load is at most seven times the 2.5 uA tail of the sense pair, so a load reaches 22 uA at most against its 29 uA sink. Under an overload on INS, OUTR falls instead, and INR stays above VREF - 0.42 V. The overload bench runs either input on 0.3 and 2.4 pF and prints the extremes of V(INR) and V(OUTR). See crail_ota_fd-common-mode-range.md for why the bound is seven units and not five.
     - overload_clamp, overload_clamp_mismatch, overload_recovery (diff)
   * - R35
     - Two buffers as built would bring the differential channel to about 184 uA, 607 uW, against 151 uA for 500 uW.
     - power fails
     - The OUTS buffer runs from three quarters of the single-ended reference (1.9 uA) and the OUTR buffer, which carries only common and slow signals, from a quarter (0.6 uA). Together they drew 60.6 uA at tt in one run of the power bench with the buffers on supplies of their own, against 70 uA allowed and 55 uA aimed at, and the channel 465 uW in the clean-clone run of 7355946. The slew bench prints each buffer's slew and lag change into its own 2 pF, and the stability bench both margins.
     - power (diff), buffer_stability (worst of both), slew bench, planted fault diff_buffer_reference_full.patch
   * - R36
     - With two clamps on one pin current in standby, either each replica gets 1 uA, or a second 5 uA from VDD breaks the 25 uW standby budget.
     - standby fails
     - crail_ota_fd steers the pin current into both clamp replicas and a half replica in standby, so each replica keeps 2 uA, and each clamp's own twin stays off with its EN on VDD.
     - standby_power, standby_clamp, standby_col_leakage (diff standby bench)
   * - R37
     - A differential configuration that repeats every single-ended bench with nearly twice the devices, beside about 205 core-minutes of single-ended bench time, would double the CI time.
     - CI aim missed
     - Mismatch samples only on the short step benches, the 20 nA ramp with its own maximum step, larger maximum steps where nothing switches fast, the sequence bench on a sine clock (a fourth of its time), and crail and diff run side by side. `make signoff` prints each configuration's summed bench time from its run folders (scripts/bench_time.py).
     - CI time and bench times of the clean-clone run
