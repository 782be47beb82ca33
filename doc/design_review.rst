Design review
=============

The plan was reviewed before design by reading it against the specification, working concrete cases by hand at the worst corner, and the revision after the first cut was read again (R12 to R18). R19 to R21 were found on the drawn core. A second reading of the first plan added cases C1 to C3. Each row gives the failing case, its severity, the fix or the reason for none, the run that covers it, and what that run shows today. Today's figures are from one whole ``signoff run signoff/figxtal.toml`` with the TIA and the comparator as their reduced extractions and the other blocks as schematics, from ``signoff run signoff/xo_tia.toml`` and ``signoff run signoff/xo_comp.toml``, and from ``signoff sim`` runs of single benches where a row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 12 18

   * - id
     - failing case
     - severity
     - fix
     - run
     - today
   * - R1
     - TIA phase margin near 35 to 39 degrees with a 4.4 pF input node and no Cf.
     - blocking
     - MIM Cf across Rf. In the revision the common-gate input runs at twice the current, because the revised driver puts C0 and CN to AC ground at xsns (see the design notes); Cf stays one unit.
     - tia_loop, row tia_phase_margin (figxtal and xo_tia)
     - 56.3 to 57.5 degrees over the four corners in the whole core with both drawn blocks extracted (tia_loop), and SIGNOFF PASS in signoff/xo_tia.toml (57.5 to 58.7 degrees). Met.
   * - R2
     - The TIA follower runs out of headroom at the positive peak at ss_cold, clipping the top of each cycle.
     - blocking
     - Class-AB push-pull output with local feedback from a common-gate input, so no follower gate has to rise towards the supply.
     - steady (rows tia_headroom, tia_symmetry), tia_swing
     - Supply less the gain node at the positive peak 0.23 V (ss_cold) to 0.53 V, peaks within 0.64% (steady). Met. The drain-source margin over vdsat (tia_margin) was 0.082 to 0.097 V at the ss corners on the schematic and is listed, because the extracted TIA keeps no device names.
   * - R3
     - A 20 uA follower driver has about 10 + j200 ohm output impedance, 50 ppm of pulling.
     - blocking
     - Cascoded flipped followers with class-AB push devices from a quiet level reference, 125 uA at tt, and an RC snubber for the local loop's margin.
     - drv_loop (row driver_phase_margin)
     - Zout 6.9 + j6.6 ohm at tt with the real comparator at the driver's inputs (drv_loop on the top level), local margins 66.9 to 73.3 (xdrv) and 53.2 to 65.3 degrees (xneut) over the corners (met). Im(Zout) misses its +/-2 ohm share and Re(Zout) its 10 ohm at ss_hot (see the design notes).
   * - R4
     - The C0 loop oscillates near 200 MHz from rest when the comparator is fast.
     - blocking
     - CN from the inverted xneut, sized so that the residue keeps one sign at every cap corner (0.69 pF against an xneut that swings twice xdrv).
     - c0_loop (row c0_loop), powerup (row powerup_spurious)
     - CN 20.5 um square, a MOS capacitor from qd into xsns, and a comparator whose gain at rest no longer depends on a footer's drop: c0_loop -12.8 dB at tt and -7.8 (ff_cold) to -15.6 dB over the corners with both drawn blocks extracted (met); at ff devices, 27 C, wcs passives -6.6 dB at 1.2 V (met) and -3.8 dB at 1.32 V (listed, see R21); powerup from rest with a 0.5 uA seed shows the largest line above 40 MHz at 0.26% (tt) and at most 1.6% (ff_cold) of the 16 MHz line (met).
   * - R5
     - The pulling budget did not close at ss_hot (5.3 to 5.7 ppm).
     - major
     - Budget kept as signed lines; a lead of the TIA's unit devices in the comparator cancels the sum at tt.
     - pulling, row pulling
     - With both drawn blocks extracted: -0.53 ppm at tt, -4.68, -4.40 and +0.81 ppm at ss_cold, ss_hot and ff_cold, and +2.65 and +2.26 ppm at ff devices, 85 C, bcs passives, 1.32 and 1.08 V (met). The lead comes from seven recorded attempts. The last three made up the lag of the comparator's drawn wiring: two MIM units across the middle of the third stage's degeneration, and six C units instead of eight in each of the first two stages (design notes, Pulling).
   * - R6
     - Rdrv and Rin from .ac are not the large-signal values.
     - major
     - Rtot from the phase change of a 3.43 ohm series reactance in the open-loop transient at the unity point.
     - pulling, kloop
     - Rtot 79.0 ohm at tt from the dX method against 71.1 ohm small-signal in kloop; 54.7 to 111.2 ohm over the corners, outside the 55 to 80 ohm window at ss_hot and at the floor at ff_cold.
   * - R7
     - Benches on unreal waveforms: DC through Rn, steep edges at the comparator, power read before steady state, uic skipping the operating point.
     - major
     - The oscillator loop is opened at vtia, where the signal is a sine: a source at fs drives the comparator through the TIA's output resistance and a replica comparator loads the TIA; the crystal is Rn with an LC tuned to fs inside C0 and the pins; two amplitudes are interpolated to the unity point; steady figures are interpolated to the equilibrium of three kicked runs; the preset is a step after the operating point.
     - pulling, phi_check (row phi_agreement), steady, unit tests of the phase and unity-point measurements
     - The open loop at its unity point and the closed loop at its equilibrium agree within 0.21 to 0.89 degrees at tt, ss_cold and ss_hot, but 1.64 degrees at ff_cold (phi_agreement, listed). The closed loop is read from a run kicked at its steady current, because its reactance bends with the current and a line between kicks at 70 and 120 uA was 1.38 degrees off at ss_hot.
   * - R8
     - Pulling spread taken from magnitudes.
     - major
     - Signed pulling, spread as largest minus smallest.
     - pulling_spread, unit tests of the spread
     - 1.58 ppm at tt (-1.34 to +0.24 ppm over the nine points) with both drawn blocks extracted, against 2 ppm (met).
   * - R9
     - Self-biased inverters trip in weak inversion at ss_cold.
     - major
     - The comparator's inverters are AC-coupled onto replicas of their own cells with footers mirrored from ib.
     - comp_tran at ss_cold, pulling at ss_cold
     - The comparator's inverters were replaced by one output inverter at its own trip point; its edges into the driver still slow down where its footer current falls, and the comparator line moves by 11 degrees over the corners (design notes).
   * - R10
     - Start-up time left out the limiting phase.
     - major
     - k of at least 5 at every corner with the full t90 formula.
     - kloop (rows start_gain, start_gain_mismatch, start_time)
     - k 9.7 at tt and 8.0 to 16.4 over the corners with both drawn blocks extracted; t90 1.18 to 2.07 ms (met). At ff devices, 85 C, k is 4.96 at 1.08 V, and 3.90 and 2.66 at 1.32 and 1.08 V with bcs passives, where t90 is 2.75 and 3.40 ms (listed).
   * - R11
     - The phase-noise statement quoted Leeson's formula at 1 Hz.
     - major
     - Statement corrected, row judged on the .noise estimate.
     - phase_noise, unit tests of the Leeson helper
     - -60.9 dBc/Hz at tt with both drawn blocks extracted, an estimate; the bias noise of the driver and comparator dominates. Stretch row, not met.
   * - C1
     - A comparator offset can hold the driver at one limit at rest, and no row would show it.
     - major
     - Every stage after the TIA is AC-coupled, the driver inputs included.
     - kloop with 20 fixed-seed mismatch samples (row start_gain_mismatch)
     - k is 8.8 to 11.1 over 20 fixed-seed samples at tt with both drawn blocks extracted (met).
   * - C2
     - The open-loop pulling bench passed the square wave through Rn and a DC block, so the comparator saw steep edges and the lead did not act.
     - major
     - The loop is opened at vtia with the crystal as Rn and an LC tuned to fs (see R7).
     - pulling, phi_check
     - See R7.
   * - C3
     - The control logic would count noise-driven edges at start-up and could leave its clock gate open when en falls.
     - major
     - The control logic is not built yet. Its plan closes the gate before the core's en falls, clears asynchronously, and releases the counter only from an amplitude detector on vtia.
     - logic, logic_reset (not built)
     - Listed as pending.
   * - R12
     - TIA output bottoms out: vtia rests at the input device's Vgs and the negative peak clips at the revision's larger current.
     - blocking
     - vtia's rest level comes from the common-gate input's gate bias (a replica stack fed from ib), at least 0.36 V, with both peaks checked.
     - steady (rows tia_floor, tia_symmetry), tia_swing
     - vtia rests at 0.40 V at tt (tia_swing, whole core in closed loop); the low peak in closed loop is 0.27 V (ff_cold) to 0.39 V, and the peaks agree within 0.64% at every corner (met).
   * - R13
     - The corner column of the pulling budget did not add up linearly.
     - major
     - The pulling bench prints each block's signed line and their sum beside phi at every corner; the design notes keep the table.
     - pulling (budget_sum_deg against phi_deg)
     - budget_sum_deg equals phi_deg at every corner; the table is in the design notes.
   * - R14
     - k of at least 5 does not hold the 3 ms start-up at low Rtot.
     - major
     - kloop prints t90_ms from the start-up formula with its own k, small-signal Rtot and limiting current, against a project row of 2.7 ms.
     - kloop (row start_time)
     - t90 1.18 to 2.07 ms over the corners with both drawn blocks extracted (met); at ff devices, 85 C with bcs passives t90 is 2.75 ms at 1.32 V and 3.40 ms at 1.08 V (listed).
   * - R15
     - A power-up bench through the detector and 1024 cycles would take 13 CPU hours a corner.
     - major
     - Count of 256 cycles and a sequence bench from a preset above the detector's threshold.
     - sequence (not built)
     - The control logic, detector and sequence bench are not built yet; listed as pending.
   * - R16
     - Closing the clock gate asynchronously when det falls cuts a runt.
     - major
     - det's fall closes the gate through the low-phase latch.
     - sequence and logic (not built)
     - Not built yet; listed as pending.
   * - R17
     - The power budget left out the TIA's half of the crystal current.
     - minor
     - Both halves of the crystal current budgeted.
     - steady (row supply_power)
     - 593 uW at tt with both halves of the crystal current (met).
   * - R18
     - Duty at the current floor and at hand-off.
     - minor
     - Crystal current floor of 100 uA; the detector part comes with the control logic.
     - steady (rows duty, duty_mismatch), comp_tran
     - Steady current 94.0 uA at ss_hot and 82.3 uA at ff devices, 85 C, bcs passives, 1.08 V, under the 100 uA floor; duty 48.6 to 49.8% at the corners, 48.1 to 50.4% over 20 mismatch samples at tt and 46.7 to 49.4% over ten seeds at ff devices, 85 C, bcs passives (met).
   * - R19
     - From equal seeds the third overtone outgrew the base tone at tt, ff_cold and the cold crossings.
     - blocking
     - MOS capacitor from qd into xsns.
     - overtone (row overtone_race)
     - 32.2 dB (ff_cold) to 105.5 dB over the corners, 26.1 dB at least over the crossings (met).
   * - R20
     - At ff, 85 C, bcs passives the loop did not limit (+8.8 ppm).
     - blocking
     - Widlar driver bias, rhigh level resistor, stronger squarer footers.
     - crossings: pulling, steady, kloop
     - +2.6 and +2.3 ppm, duty 46.7% at worst (met); k 3.9 and 2.7 (listed).
   * - R21
     - At ff devices, wcs passives, 1.32 V the C0 loop reached +0.4 dB; the core oscillated near 190 MHz from rest.
     - major
     - Diode-connected nmos across the driver's level resistor.
     - crossings: c0_loop, powerup
     - -3.8 dB, 0.42% above 40 MHz (under unity; -6 dB listed).
