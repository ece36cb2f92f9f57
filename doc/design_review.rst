Design review
=============

Before design work the plan was checked by working concrete cases through it: headroom, range,
stability and start-up at the worst corner with real loads, and the CPU time of the longest run.
Only faults that a case could show were kept (R1 to R11), and a second reading of the plan added
three more (S1 to S3). A reading of the plan's later steps against the first-cut schematics
added T1 to T5, and a reading of the landed channel added S4 to S6. T4 and T5 concern the
behavioural model and the input range. A reading of the channel with its notch core drawn added
F1 to F4 (the input under a patch's mains common mode, drift and leakage, and the front end's
range), L1 (the simulator's tolerances) and M1 to M5. The table keeps each failing case, its severity, the fix, the test or run
that covers it, and its status on the first-cut schematics. Figures name their bench and come
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 18 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A long pfet_01v8 needs 1.10 to 1.15 V of source-gate voltage at 1.3 uA, which leaves an
       input pair's tail no headroom at ss_cold (1.62 V, 0 C).
     - serious
     - Every PMOS in a stack that must fit 1.62 V is pfet_01v8_lvt, and vcm lies between 0.55
       and 0.75 V. The pseudo-resistors and their replicas are the exception. They run in deep
       subthreshold with no headroom to fit, and an lvt half leaks 14 pA at ff_hot with zero gate
       drive, far above the 33 fA it must carry, so they are pfet_01v8.
     - sat_margin_mv of frontend_loop, bandpass_loop and summer_loop at every corner; twotone at
       ss_cold.
     - Met. Saturation margin 102 mV (front end) and 164 mV (SC stages) at ss_cold, vcm 0.641 to
       0.670 V; twotone at ss_cold 40.40 dB and 54.6 dB.
   * - R2
     - ngspice's default gmin of 1e-12 S shunts the pseudo-resistors and the SC branches.
     - serious
     - gmin is 1e-15 in the configuration's spice options for every bench.
     - hp_hz and the rejection at gmin 1e-15 and 1e-16, at tt.
     - Met. hp_hz 0.4963 Hz and 0.5012 Hz (1.0 %, frontend_loop). Channel rejection 53.553 dB
       and 53.506 dB, gain 40.3988 dB and 40.3993 dB (twotone, with the earlier 12-unit front-end
       load).
   * - R3
     - A fixed-gate pseudo-resistor spreads about 10^4 in corner frequency over the corners.
     - serious
     - The pseudo-resistor gates follow vpr, a replica bias from the bias block.
     - frontend_loop prints hp_hz; project row frontend_highpass (0.05 to 2 Hz, every corner).
     - Met. 0.496 Hz (tt), 0.368 Hz (ss_cold), 0.722 Hz (ff_hot).
   * - R4
     - A failed operating point silently becomes a 10 us transient, leaving the pseudo-resistor
       nodes where source stepping put them.
     - serious
     - The configuration's init line ``optran 1 1 1 0 10u 0`` deselects the fallback, so a failed
       operating point stops the run with an error, which voids it.
     - A deck with no DC solution, run through signoff with and without the line: without it the
       log shows "Transient op finished successfully", with it the run fails. Offset and twotone
       at ss_cold with gmin 1e-15.
     - Met. Offset and twotone at ss_cold solve their operating point without the fallback.
   * - R5
     - Every term of the 10 Hz gain budget is a loss, so a gain centred at 40 dB fails at
       ff_hot.
     - serious
     - Gain centred near 40.3 dB by the unit ratio (Cin 215 units, Cf 2 units), Cf of two
       units, 0.3 fF estimated across Cf.
     - gain_10hz at every corner.
     - Met. 40.40 dB (tt), 40.40 dB (ss_cold), 40.40 dB (ff_hot). The crossings are not run yet.
   * - R6
     - Small SC capacitors miss the mismatch and floating-node parasitic budgets.
     - serious
     - One MIM unit of 4.5 um x 4.5 um (43 fF), at least 4 units in the smallest centre or
       damping capacitor, only top plates on the MFB floating node, 30.8 pF of MIM in the notch
       core.
     - tcl/notch.tcl and its test; a 30-sample MIM mismatch run of the notch core (make target).
     - Counts met. The mismatch run and the extracted comparison wait for the drawn core.
   * - R7
     - A model built from unit counts alone misses the transistors by 4 to 8 dB once the notch
       is deep.
     - serious
     - The model takes its notch coefficients, op-amp gain and front-end response from block
       simulations at the same corner.
     - model_agreement at tt; the fault summer_bandpass_pair_as_damping, which the model
       follows through the extracted netlist.
     - Met. The model reads 43.74 dB against 44.09 dB on transistors at tt, error_db 0.35 dB
       (model bench, extracted notch core). From the unit counts and op-amp gain alone it would
       read 62.4 dB, because the drawn core's wiring capacitance sets the depth.
   * - R8
     - A summer pole at 150 Hz pulls the channel's band edge below 150 Hz.
     - serious
     - Summer pole at 350 Hz (Sint 4, Sdamp 8 units).
     - Project row band_edge_150hz on transistors at tt (bandedge bench); the model's row at
       every corner comes with the model.
     - Met at tt, -1.37 dB (bandedge, tt).
   * - R9
     - The charge-kick rule asked for 100 pF of front-end load, where settling is what matters.
     - minor
     - The front-end output settles to 0.05 % by the end of phi1 with the SC inputs attached.
     - Project row frontend_settling (settle bench, every corner).
     - Met. See S4.
   * - R10
     - The noise budget left out pseudo-resistor noise and wideband noise folded by sampling.
     - minor
     - The noise bench adds both terms as estimates beside the .noise total; the front end's
       closed-loop bandwidth is set to 4.6 to 8.6 kHz by a load capacitor, with the notch inputs
       attached.
     - noise at every corner.
     - Met. 12.96 uVrms at tt, 13.18 uVrms worst (ss_cold), with 4.8 to 5.8 uVrms of fold-over
       and 1.2 to 1.9 uVrms of pseudo-resistor estimate.
   * - R11
     - The CI time estimate counted one two-tone run.
     - minor
     - Transient to 0.32 s with the window 0.12 to 0.32 s, configurations side by side, faults
       aimed at short benches.
     - Wall time of the tt two-tone run; CI time of each step.
     - Recorded. The tt two-tone run takes 234 s on one core with two other runs beside it. The
       whole test command took 3 min 23 s on a clean clone, 183 s of it in signoff run.
   * - S1
     - A fixed pseudo-resistor gate lets 50 Hz pickup raise the high-pass corner, which
       small-signal AC does not show.
     - serious
     - The output-side half of each pseudo-resistor has its gate a replica voltage below the
       output, so the gate follows the signal.
     - Project row frontend_mains_lf_loss (lf_gain bench: 2 Hz gain with a 2 mV 50 Hz tone).
     - Fixed. With both gates fixed the 2 Hz gain fell 6.1 dB at tt; as built it moves
       +0.23 dB (tt), +0.16 dB (ss_cold), +0.30 dB (ff_hot).
   * - S2
     - The SC op-amps' hold phase has a larger feedback factor and a lighter load than the
       charge-transfer phase, so its margin can be far worse.
     - serious
     - pm_deg and cm_pm_deg are the worse of the phi1 and phi2 configurations, each with its own
       load. A fixed load of 24 units on each band-pass output. The same holds for the front end,
       whose outputs carry the notch inputs in phi1 only, and whose own load is 30 units.
     - bandpass_loop, summer_loop and frontend_loop at every corner.
     - Fixed. The band-pass common-mode margin was -22 deg in phi1 without the fixed load. It is
       56.0 deg (phi1) and 69.6 deg (phi2) at tt, 53.9 deg worst at ff_hot (bandpass_loop). The
       front end, benched first with a 2 pF stand-in load, fell to 33.9 deg at ff_hot with the
       notch inputs detached, and is 51.1 deg worst now (frontend_loop).
   * - S3
     - After a large electrode common-mode step the front-end inputs recover only through the
       pseudo-resistors' saturation current, for minutes.
     - serious
     - Diode clamps from each amplifier input to vcm bound the excursion, and the input reset of
       T1 brings the inputs back.
     - Project row frontend_input_recovery, at most 10 s (cm_step bench: supply ramp, electrode
       steps between the supply ends, 30 s transient).
     - Met. 0.039 s (tt), 0.057 s (ss_cold), 0.027 s (ff_hot), against 158 s, 390 s and 9.9 s
       with the clamps alone (cm_step).
   * - T1
     - A continuous path from the inputs to vcm of 15 times the pseudo-resistor's conductance
       adds 5.7 to 7.3 uVrms of noise and still takes 26 s at ss_cold, and 39 times adds
       12 uVrms. At 50 Hz no such path holds the inputs, and the noise bench took every such
       path's conductance from the high-pass corner, which does not see it. An electrode step
       of 10 to 80 mV on one electrode saturates the amplifier but leaves the inputs inside the
       detector's window, and the gain came back through the pseudo-resistors alone (9 s after
       50 mV at tt).
     - serious
     - cm_detect closes input_reset, a switch across each feedback capacitor, while the inputs'
       common mode or either input alone is outside a window of n Ut ln 6 (56 to 74 mV), which
       holds the standing level of the inputs over mismatch. swing_detect closes the same
       switch while the outputs stand about 0.7 to 1.0 V or more apart, and a capacitor from its
       squared output back to its node holds the reset for tens of milliseconds. The 50 Hz
       common mode is met by the input pair's range, and the detector averages it out. The
       noise bench adds 4kTG of every path from the inputs to a fixed level, with G from a
       common-mode AC run.
     - Project rows frontend_input_recovery (cm_step), frontend_overload_recovery (overload:
       steps of 20, 50 and 300 mV of either sign on one electrode, gain back within 1 dB, after
       a normal signal that must leave the reset open), frontend_mains_common_mode (cm_mains:
       100 mV of 50 Hz on both electrodes, gain within 0.2 dB), frontend_reset_window and
       frontend_reset_window_mismatch (cm_window); noise_irn with the input-path term.
     - Met. Overload recovery 0, 0.2 and 0 s (tt, ss_cold, ff_hot), with the reset closed for
       0.021 to 0.032 s at tt and at most 0.127 s at ss_cold. Gain shift
       under 50 Hz common mode 0.019, 0.018 and 0.006 dB. Window margin 56.2, 45.6 and 70.8 mV,
       and 37.7 mV worst over 30 mismatch samples at tt (28.1 mV at ss_cold). Noise 12.66, 12.82 and 13.27
       uVrms, with an input-path term of 0.36, 0.49 and 3.72 uVrms (schematic, signoff sim).
   * - S4
     - The settling row was held at tt alone, and at ss_cold the kick settled only to 0.089 %,
       because the common-mode loop that takes it up is slowest there.
     - serious
     - The row is held at every corner. Every front-end current was raised by a quarter through
       its reference (1.25 uA into four reference copies), so that mirror ratios and the
       common-mode loop's poles scale together. Raising the tail alone cost 5 deg of
       common-mode margin and was dropped.
     - frontend_settling at every corner; frontend_loop cm_pm_deg at every corner and at the
       crossings.
     - Met. 0.0003 % (tt), 0.017 % (ss_cold), 0.00001 % (ff_hot) (settle, schematic). The supply
       current rose from 10.1 uA to 12.1 uA at tt (twotone, schematic).
   * - S5
     - A rectangular quadrature window carries the decay of the 0.5 Hz high-pass into the 50 Hz
       figure. The tt rejection read 53.55 dB over 0.12 to 0.22 s and 53.22 dB over 0.22 to
       0.32 s.
     - serious
     - The quadrature integrals are Hann-weighted over windows of two or more periods, so a slow
       baseline drops out and tones of whole periods two or more bins apart stay exact. The
       notch and band-edge windows grew to 0.2 s.
     - tests/test_quadrature.tcl and tests/test_tone_gain.tcl: two tones on a 5 mV decay of
       0.32 s read within 0.1 dB (the unweighted form misses by 0.7 dB), swapped tones and a
       one-period window are caught.
     - Fixed. The tt channel rejection reads 52.18 dB (twotone, schematic).
   * - S6
     - At the crossing of ss transistors with low resistors and capacitors (1.62 V, 0 C) the
       front end's CMFB tail kept 10 mV of saturation margin, since the bias current rises and
       the 1 um sense pairs need a large source-gate voltage.
     - serious
     - Sense pairs of 1.5 um by 10 um. Wider pairs cost common-mode margin at ff_hot.
     - frontend_saturation and frontend_cm_pm at the crossings (make crossings).
     - Fixed. 54.7 mV at that crossing, 108.6 mV at ss_cold; common-mode margin 47.8 deg at
       ff_hot (frontend_loop, schematic).
   * - T3
     - MIM mismatch against its 0.1 % budget. Read with the wrong coefficient and mf scaling, the
       residual came to about 0.7 % rms. The models that signoff loads use 0.47 % um and scale
       with mult, so the budget holds.
     - serious
     - Every MIM instance gives mult=N beside m=N. tcl/notch.tcl computes the residual's
       one-sigma from the kit's coefficient, each capacitor drawing its own deviation and the
       differential output averaging the halves.
     - The computed sigma and its tests; project row notch_core_mismatch (8 fixed-seed samples,
       every one at least 40 dB); the 30-sample run (make notch-mismatch).
     - Met. Computed sigma 0.079 % (-62.0 dB). Eight samples at tt gave 50.0 to 62.8 dB (notch,
       schematic).
   * - T2
     - The array's couplings cost more than its capacitance to ground. A vgp-to-outp coupling
       costs about 0.15 % of residual per fF and one across cloop about 1 % per fF, while the
       floating node to ground costs 0.008 % per fF, and Magic's rules put the MIM layers out of
       the plane order, so top-plate couplings may go unextracted.
     - serious
     - Dummy units and vss- or vcm-bottomed units between C1 and the output metal, no foreign
       met4 over top plates, couplings matched across the halves, and each sensitive pair read
       from the extraction against its cost (tcl/couplings.tcl, layout document).
     - The locked row of the notch core on the extracted layout at every corner, and the
       coupling table of the layout document.
     - Met. The extracted core alone gives 45.96, 45.56 and 44.94 dB at tt, ss_cold and
       ff_hot (signoff run signoff/notch_core.toml in the clean-clone CI run). The capacitance of the cdamp top plates to
       ground, not a coupling, costs most of the depth against the schematic.
   * - T4
     - A model whose capacitances are fitted from a transistor run of the notch already holds
       the op-amp's error, and adding the op-amp gain on top counts it twice.
     - serious
     - The model takes every capacitor from the simulated netlist (MIM units valued at the
       corner, wiring capacitance lumped onto its nodes), the op-amp gain from its own AC run and
       the front end from an AC run. Nothing is fitted, and charge injection is left out.
     - model_agreement at tt; tests/test_model.tcl checks the model against the ideal transfer
       of the unit counts (66.17 dB against 66.16 dB, and 18.08 dB against 18.07 dB with cbp one
       unit short).
     - Met. error_db 0.35 dB at tt (model bench, extracted notch core). The op-amp's finite gain
       moves the model's rejection by 0.7 dB only (44.44 dB with a gain of 1e9, scratch run of
       the model), so the wiring capacitance carries the residual.
   * - T5
     - A linear model gives a flat gain at any amplitude and has no common mode, so it cannot
       show the input range, while the transistors' 2 Hz gain already moves 0.15 to 0.30 dB
       with a 2 mV 50 Hz tone.
     - serious
     - Input range and common-mode range are transistor rows, and the model keeps linear
       records only.
     - Project row input_range (10 Hz gain at 5 mV peak within 0.5 dB of that at 1 mV, every
       corner, whole channel with the extracted notch core), with the saturation margins of the
       front end and both op-amps over that swing.
     - Gain shift met, -0.006, -0.003 and -0.088 dB at tt, ss_cold and ff_hot (input_range,
       clean-clone CI run). Both op-amps keep 50 mV of margin over their swing after the
       op-amp's output stage was resized. The front end does not (39.3, 20.6 and -38.0 mV), and
       its row stands open with its attempts in the design notes.
   * - F1
     - A 50 Hz common mode above 100 mV compresses the gain: the front end's 10 Hz gain fell
       0.7 dB at 200 mV and 2.0 dB at 300 mV peak at tt and ss_cold, which would put the
       channel near 38.3 dB. The input-side pseudo-resistor device took its gate bias from a
       replica hung from vcm while its source followed the gate.
     - serious
     - The replica now hangs from copy, a buffered image of the gate that a low-current lvt
       follower and a matched lvt diode build, so the device's gate-source voltage no longer
       follows the common mode (front-end document, Mains common mode).
     - Project row frontend_mains_common_mode (cm_mains) at 300 mV peak, gain shift at most
       0.2 dB at every corner.
     - Met on the schematic: shift 0.0031, 0.0149 and 0.0085 dB at tt, ss_cold and ff_hot
       (``signoff sim signoff/rosnotch.toml cm_mains --corner C``, commit a6a9155); 0.0015,
       0.0663 and 0.0134 dB on the resized amplifier (two-core CI run of commit 32c3255).
   * - F2
     - A 50 mV/s electrode common-mode drift fired the Cf-shorting reset twice in 3 s at tt and
       0.5 V/s five times a second at every corner, and each firing cleared the differential
       output.
     - serious
     - A lead bias of 50 MOhm from each pad to vcm holds the floating body, so a half-cell
       drift moves the body and not the pads (front-end document, Drift). The Cf reset stays
       for overload.
     - Project rows frontend_drift_resets_slow, frontend_drift_resets_fast and
       frontend_drift_gain (cm_drift, half-cells ramped at 0.05 and at 0.5 V/s of either sign
       under a 1 mV 10 Hz tone, body floating on 1 nF), every corner and over fixed-seed
       mismatch samples; the fault lead_bias_one_side, caught by frontend_mains_cmrr.
     - Met on the schematic (results table). The reset's own hysteresis and minimum width are
       open (pending list).
   * - F3
     - Wells on the gate nodes leak at 70 C: 120 fA a gate moved the standing level 26 mV at
       ff_hot against a window edge of 74 mV, past which the reset stays closed.
     - serious
     - The wells of the replica and of the upper clamp sit on copy, a driven node. The
       devices on the gate nodes carry their junction areas and perimeters in the netlist.
       MA's well stays on the input (front-end document, Input common-mode path, gives the
       reason).
     - Project row frontend_standing_window (cm_window, the standing common mode within half
       the detector window at every corner).
     - Met on the schematic: the standing level uses 0.20, 0.49 and 0.05 of the half window at
       tt, ss_cold and ff_hot (cm_window, commit a6a9155). The n-well of MA, still on the input,
       has no well-to-substrate junction in the netlist, so that leakage is not in the row
       (pending list).
   * - F4
     - The front end leaves saturation over the 5 mV range at ff_hot (the n-cascode at the low
       output) and at ss_cold (the CMFB's sense pairs steer out).
     - moderate
     - Folding nodes raised against the sinks' saturation voltage, and a CMFB of wider range;
       attempts are recorded in the design notes (Output swing of the front end).
     - frontend_range_saturation (input_range) at every corner, with every channel row.
     - Met with attempt 11 (design notes): 65.9, 57.6 and 71.2 mV at tt, ss_cold and ff_hot
       (input_range, run logs of the two-core CI run of commit 32c3255). Its 0.16 dB gain drop
       comes from sinks near the edge of saturation (open-loop gain 78.7 to 69.9 dB at tt).
   * - G1
     - Mismatched cm_restore turned 100 mV of mains into resets (CMRR down to 19.8 dB) and
       0.5 V/s drift into 13.1 dB of gain error.
     - serious
     - Lead bias at the pads replaces it. Wider tail units.
     - Mismatch rows of cm_mains, cm_drift.
     - Met.
   * - L1
     - The notch figures were not converged at ngspice's default tolerances: the channel's
       two-tone read 43.70 dB at tt against 45.19 dB at a tenth of the truncation-error
       tolerance.
     - serious
     - The clocked benches include a tolerance class (trtol 1 for the whole channel, trtol 2 for
       the notch benches), each within 0.5 dB of its converged figure; `make converged` keeps
       the converged two-tone figures at every corner in both modes.
     - The convergence record in the simulation document; the rows at the new settings.
     - Met at tt: two-tone 45.27 dB at trtol 1 against 45.19 dB at trtol 0.1, notch 45.03
       against 45.19 dB, notch core 45.755 against 45.757 dB (simulation document, Convergence
       records). The other corners are kept by `make converged` and were not run whole.
   * - M1
     - At the 2.4 kHz clock phi1 is 208 us long, and the front end's settling read 0.111 % at
       ss_cold against 0.05 %.
     - moderate
     - The front end's bias current rose from 1.25 to 1.5 uA.
     - Project row frontend_settling_60hz (settle at fclk = 2400, every corner), with the 60 Hz
       mode's rows (gain, rejection, mode switch, clock non-overlap, model).
     - Met on the schematic: 0.0373 % at ss_cold with the 2.4 kHz clock (settle, 100 Hz tone
       deck), 0.0346 % on the earlier deck.
   * - M2
     - The noise estimate left out the notch's sampling kT/C and took Cin as 21.9 pF at every
       corner, so the gate-path terms read about 17 % low at ff_hot.
     - moderate
     - The noise bench adds the sampling kT/C of both stages, input-referred, as its own term,
       and reads Cin and the sampling capacitance from the netlist at each corner.
     - noise_irn and its stretch row, with the terms printed (ktc_estimate_uvrms, cin_pf).
     - Met: the kT/C term is 1.1 to 1.3 uVrms and Cin reads 21.98, 25.17 and 19.05 pF at tt,
       ss_cold and ff_hot (noise, commit 094e9bd).
   * - M3
     - The offset bench could not fail, since its 300 mV was absorbed in the operating point.
     - moderate
     - The offset steps in through the electrode model before the window, and the front end
       recovers by its own reset.
     - offset_gain at every corner; a copy with a 10 MOhm path from each electrode to its gate
       misses the row at tt (55.05 dB).
     - Met: 0.075, 0.042 and 0.061 dB at tt, ss_cold and ff_hot (offset, commit 7617a40,
       before the front end's common-mode path).
   * - M4
     - The model's lump counted a capacitor from a node to its own mirror image at C, where
       the half circuit gives 2C.
     - minor
     - Such a capacitor is lumped at twice its value to ground.
     - A test of the node pair's known answer (tests of the model); the model rows.
     - Mended. The model's figures moved by less than 0.01 dB.
   * - M5
     - The deliverables an integrator needs are missing: no licence, no LEF, no top symbol, a
       model whose ports are not the channel's, leaf schematics joined by labels only, one plot
       script that is not Tcl, and no word from make when PDK_ROOT is missing.
     - moderate
     - They come with the channel drawn as one cell.
     - The channel's own configuration, with its LEF check.
     - Open (pending list, channel).
