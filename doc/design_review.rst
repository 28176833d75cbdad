Design review
=============

The plan of the channel was reviewed before design work by hand calculation of concrete cases: headroom, range, stability and start-up at the worst corner, budgets, and CPU time. Each finding below carries the failing case, its severity, the fix taken into the design and the bench or run that covers it. Findings R14 to R16 came later, the first from a channel simulation and the other two from a second reading of the plan, and were treated in the same way. No limit was eased for any of them.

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
     - Not built yet. The shifters will be sized for that crossing and the case kept as a listed run.
     - pending (sequencer)
   * - R11
     - Neither planted circuit fault moved a figure of the model.
     - requirement unmet
     - The second circuit fault builds C1 from three units in crail_bank.
     - pending (fault-bank)
   * - R12
     - Switch and enable gates see up to 3.6 V at ff_hot, above the 3.3 V rating of short HV devices.
     - reliability margin
     - L of 0.6 um (NMOS) and 0.5 um (PMOS) wherever a gate swings to VDD. The overload bench prints the largest switch gate-source voltage.
     - overload (switch_vgs_max_v)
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
