Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through
it by hand. A second reading of the plan added cases S1 to S4. Each row gives the failing case, its severity, the
fix that was taken (or why none was), and the test or run that covers it. Rows whose test does not exist yet say so,
and the part stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Modulator switches with their sources at vdd/2 are off above a baseband of about 0.77 V at ss_cold, so half
       of the baseband never reaches the limiter.
     - high
     - Baseband common mode 0.3 V; the limiter's input network shifts the level.
     - ``pm_switch`` bench: branch resistance over 0.05 to 0.55 V at four corners (row pm_switch_resistance);
       sideband at ss_cold.
   * - R2
     - AC-coupled D2S dividers give D(e) = 0 in the DC test, so A/B_dc is 0/0.
     - high
     - Compensated R-C divider of ratio 1/3 returned to the trim tap, the same network in both modes.
     - ``abtrim`` prints D(e) and dc_step_ratio = D(0.5)/D(0.25) at four corners (row dc_step_ratio).
   * - R3
     - The level budget ended at -3.0 dBm before the quad pole, coil losses and gm spread.
     - high
     - Budget -1.5 dBm at ss_hot and about -0.5 dBm at tt.
     - ``chain`` full_level at four corners.
   * - R4
     - A trim string ratioed to vdd starves the CS device at ss_cold and moves the third-order null out of range.
     - high
     - String hung on a diode-connected replica of the CS device; the CD gate has its own tracking tap.
     - D2S current at code 8 within 20% of nominal at four corners (row d2s_current); trim code not an end code
       (row trim_code_inside).
   * - R5
     - The DC test misses driver compression and the quad's level-dependent resistance, so ab_dc_error reaches
       0.06 at ss_hot.
     - medium
     - Driver gain change at most 0.15 dB, env-side switches at most 10 ohm, RF-only terms at most 0.03.
     - Rows driver_gain_change and env_switch_resistance; ``abtrim`` prints A/B at the D2S output and at rf_out.
   * - R6
     - Test-mode entry or a Gray step in the wrong order turns on an I and a Q branch together.
     - medium
     - Cross-coupled NAND non-overlap stage with the override inside it; the sequencer forces before it clears
       run, sets run before it releases, and breaks before it makes.
     - Rows iq_gap_rf (chain) and iq_gap_test (abtrim) at four corners.
   * - R7
     - With one supply, test mode moves vdd by 5.7 mV and a vdd-ratioed tap by 2.5 mV.
     - low
     - Two supply domains; nothing in the RF bias depends on test_en.
     - Row test_bias_shift (abtrim, env = 0, RF mode against test mode).
   * - R8
     - A causal detector and a gate loop of Q 4 put settling over 1.2 ns at ss_cold.
     - medium
     - Centred one-period demodulator; gate-loop Q at most 3.
     - ``settling`` at ss_cold; unit test of the detector on an ideal stepped carrier.
   * - R9
     - The benches as planned need about 173 CPU-minutes.
     - medium
     - Static test-mode stretches use a relaxed step. The sideband bench's chain run serves the sideband row
       alone: the model must never take a figure from the run it is compared with, so the same bench adds a
       54 ns block run of the phase transfer at the same corner and sample.
     - A timed whole ``signoff run``, bench by bench, in the datasheet.
   * - S1
     - With one 3 GHz pole the staircase's third harmonic moves the limiter's zero crossings by about 0.16 rad at
       4φ, sidebands near -22 dBc at LO - 30 MHz and LO + 50 MHz, which the -1 coefficient does not see.
     - high
     - Three-pole ladder filter in the phase modulator; sideband_dbc is the largest unwanted tone other than the
       carrier from LO - 70 MHz to LO + 80 MHz. The model takes ψ(φ) at 16 phases over the four quadrants.
     - ``sideband`` at four corners with five samples, with rows sideband and model_agreement; row
       model_sideband (``model``, four corners).
   * - S2
     - A 1/3 divider returned to a tap passes 2/3 of it, so the CD gate cannot exceed 2/3 of vdda and the D2S has
       no headroom at ss_cold.
     - high
     - A pfet current lifts the CD divider node; the replica's gate path has the same divider.
     - Rows d2s_static_margin and d2s_lift_margin (d2s_bias, four corners), which replaced d2s_lift_headroom.
   * - S3
     - A shunt Lp-Cp at the drain and a series Ls-Cs to the load cannot make the drain swing less than the load,
       so at +6 dBm the cascode enters triode at ss_hot.
     - medium
     - Open. A feed coil resonated at the drain with a series coil, a DC block and a shunt MIM at rf_out made the
       drain swing 0.84 of the load; the shunt-tuned gate of S7 then needed the gain back, and the retuned load
       without the shunt MIM makes the drain swing 1.35 times the load. A 336 um cascode raised compression at
       ss_hot from +3.03 to +4.75 dBm; the driver at 10.4 mA for the power row gives +3.81 dBm.
     - ``compression`` at ss_hot (stretch row at +6 dBm unmet); row driver_gain_change.
   * - S4
     - Raising test_en with lo_i_p stopped high releases the reset and opens the clock gate together, so the
       sequencer takes a step that the tester did not pulse.
     - medium
     - The clock gate opens only after test_en is high and lo_i_p has been seen low, with the reset released.
     - Row test_entry: ``lo_buffer_test_tb`` enters test mode with lo_i_p stopped high, then low, at four
       corners; ``abtrim`` enters with it stopped high.
   * - S5
     - At ss, 1.62 V and -40 C the two thresholds of a self-biased CMOS inverter add up to more than vdd, so the
       plan's resistive-feedback inverters idle near 1 uA/um with a gain of 0.67 at 2.6 GHz and the limiter does
       not limit at either slow corner.
     - high
     - Gain stages of nfets with res_high_po loads and cross resistors, one self-biased CMOS stage before the
       taper. This changes the plan's limiter.
     - ``limiter_tb`` and ``stability`` at four corners; rows limiter_swing, limiter_cycles and limiter_stability.
   * - S6
     - The override placed in a NAND3 at the cross-coupled stage gives a 66 ps gap and 28% duty at tt.
     - medium
     - run, sel and force_n enter one gate ahead of the non-overlap pair; every path still passes through the pair.
     - ``lo_buffer_test_tb`` at four corners (iq_gap and quadrant_errors).
   * - S7
     - The envelope's common mode (e/2 on both quad outputs) raises the D2S stack current about 2.8 times at full
       level. With the D2S output loaded by the driver's series-resonant gate, about 45 ohm against 1/gm of about
       25 ohm, the gain follows the current, so A/B expands to 1.04 to 1.24 and the trim cannot reach 1.
     - high
     - The driver's gate is resonated by a shunt coil, so the D2S sees about 455 ohm and its gain no longer follows
       its current. This changes the plan's series gate coil.
     - ``abtrim`` at four corners; rows trim_code_inside and ab_trimmed.
   * - S8
     - The non-overlap gap of a NAND pair followed by a three-stage taper tracks gate delay: 4 ps at ff_cold but
       41 to 46 ps at the ss corners, with phases at 35% duty that reach only 1.4 V, so the modulator output at
       ss_cold is a fifth of tt's and the chain fails there.
     - high
     - Fixed by the rebuilt buffer of F1: one interlock NAND2 ahead of a five-inverter taper, with run, select and
       force on the static side.
     - Rows lo_gap and lo_phase_level (``lo_buffer_tb``, four corners, five samples); full_level at four corners.
   * - M1
     - A second-order stream generator whose signal transfer is one sample puts the envelope 1.9 ns behind the
       phase at 522.24 MHz, which alone roughly triples the EVM of a 20 MHz 64-QAM signal; an EVM receiver that
       ignores a pure time shift reports it as error.
     - medium
     - The model delays the phase path by the modulator's one sample of transfer, half a sample of hold and the
       measured d_env - d_phase, states that alignment beside the EVM, and its receiver removes one gain and one
       time shift. The datasheet gives both delays.
     - ``model`` at four corners prints evm_pct, the EVM without alignment, and both delays; unit tests of the
       alignment and of a known delay mismatch.

Review of the first cut
-----------------------

The first cut was read cell by cell and rerun from a clean clone. Its findings, each with the run or row that now
covers it:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At ss_cold and ss_hot the phases are triangles peaking at 1.35 to 1.4 V; the modulator gives the limiter
       12 mV and every carrier row fails at both corners.
     - high
     - LO buffer rebuilt: transmission-gate mux with run, select and force on the static side, one interlock NAND2
       and five inverters a phase. Limiter with a fifth gain stage and a larger coupling capacitor into its
       self-biased stage.
     - Rows lo_gap, lo_phase_level, limiter_swing, limiter_cycles; full_level at four corners (``chain``).
   * - F2
     - Power is 69.28 mW at tt, 1% under the limit, which leaves no current for F1.
     - high
     - Met. The fixes of F1 and F4 had raised power to 78.0 mW (LO buffer 6.4 mA, limiter 14.4 mA, D2S
       centred at 4.0 mA, whose stack current rises to 11.4 mA at full envelope). The quad is halved to 140 um,
       as the review of the fixes found 65 mW needs, the limiter's taper narrowed to it, and the driver runs at
       10.4 mA from a 450 um device on the 1.4 dB of gain that the lighter quad gives: 64.9 mW at tt. The
       env-side switch reads 17.6 ohm at ss_hot against the 10 ohm rule, which stands unmet; the quad alone
       moved RF A/B by 0.023 to 0.026 at tt and ss_hot, not the 0.005 estimated, and the DC test's A/B by
       under 0.001.
     - Row power (``chain`` at tt); row env_switch_resistance, pending.
   * - F3
     - The trim taps move 21.6 mV at tt and 47 mV at ss_hot between RF mode and the DC test.
     - high
     - Not fixed. At block level, with the quad's gates at 2.6 GHz against static, the taps move under 0.01 mV, so
       the followers are not the cause. With the rebuilt trim_bias and the driver's faster gate feed the whole
       chain's shift fell to 7.5 mV at ss_hot and 4.0 mV at tt. Most of it at tt was the co-simulated sequencer's
       outputs, low at the operating point, which started each RF run with the LO path forced; with the sequencer
       held at its reset levels in RF-mode benches it reads 0.06 mV at tt, 0.64 at ss_cold, 6.7 at ss_hot and 3.0
       at ff_cold (clean-clone CI of 2fcaf07); the cause at ss_hot and ff_cold is not found.
     - Row test_bias_shift (``abtrim``, four corners).
   * - F4
     - tt picks trim code 1 and ff_cold code 15; the D2S current spreads from 1.89 to 6.63 mA.
     - medium
     - Replica of the whole CS-CD stack, string current from constant gm less a Vgs/R share: 3.82 to 4.21 mA at
       code 8. The trim's lever on A/B is 0.03 to 0.05 over the codes, so the code search still ends at an end
       code at some corners.
     - Rows d2s_current, trim_code_inside, ab_trimmed (``abtrim``, ``trim_bias_tb``).
   * - F5
     - Compression is 3.03 dBm at ss_hot with the drain swinging 1.35 times the load; no device-voltage figure.
     - medium
     - Cascode widened to 336 um with its gate at vdda (a lowered cascode gate put the main device in triode and
       gave -1.7 dBm). A row of the driver devices' largest |Vds| and |Vgd| over the chain's stream.
     - Rows compression and driver_device_voltage.
   * - F6
     - The driver's bias takes 100 to 200 ns to settle; the startup bench runs 250 ns.
     - medium
     - Output leg apart from the reference loop, boosted four times by a 25 ns timer, and 0.5 kohm of isolation;
       trim_bias starts within 30 ns. The startup bench runs 50 ns.
     - Rows startup and bias_startup.
   * - F7
     - Only the limiter's loops show a margin.
     - medium
     - Tian probes on the trim_bias replica loop, and the peak loop gain of both constant-gm loops.
     - Rows bias_stability, bias_reference_loop, driver_reference_loop.
   * - F8
     - In a fresh clone ``make chain`` fails without matplotlib and overwrites the committed PNG.
     - medium
     - Both README commands run tools/setup.sh, which installs what the machine lacks and builds the venv; runs
       write into build/, and ``make figures`` copies plots into doc/.
     - ``make chain`` in a fresh clone with an empty HOME.
   * - F9
     - The envelope overshoots about 13% at each step at tt.
     - medium
     - Not fixed. The gate tank sits near 2.2 GHz, below the carrier; damping or centring it settled in 1.1 to
       1.4 ns at ss_cold but cost 1 dB of gain or loaded the D2S at 74 ohm (design notes, driver). With the
       halved quad and the 450 um driver the chain settles in 1.70 ns at ss_cold.
     - Row settling at ss_cold on the extracted core, pending.
   * - F10
     - The worst tt sideband is the image from mismatch, about 3.3 ps of skew between phases.
     - medium
     - The buffer's early stages are separate instances per phase; the interlock sets the pairs' timing.
     - Row sideband at four corners, five samples.

Review of the proposed fixes
----------------------------

The cases of the review of these fixes (the design review of the architecture, section Review of the proposed
fixes), each with the run or row that covers it:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Skew alone cannot hold both gap targets, and loses the interlock when the tester stops the LO with both
       pins of a pair high.
     - high
     - Closed interlock kept, made fast by loading the NAND2 with its partner and a 1 um inverter only.
     - Row lo_gap with the LO 1% off 50% in five samples; lo_phase_level at ss_cold.
   * - G2
     - A source-coupled pair's low level sits above the CMOS trip points.
     - high
     - Source-coupled stages tried and not kept (design notes, limiter); the grounded-source nfet stages feed a
       self-biased inverter whose output swings 0.98 to 1.02 of vdd into the first taper inverter.
     - Row limiter_swing at four corners.
   * - G3
     - The driver's start is the gate feed's isolation RC, not the reference.
     - high
     - Boosted output leg and 0.5 kohm isolation (F6).
     - Row startup.
   * - G4
     - The constant-gm loop has no 0 dB crossing; a failed measure keeps the last loop's value.
     - medium
     - Its row is the peak loop gain; every measure that finds nothing voids the run.
     - Rows driver_reference_loop and bias_reference_loop.
   * - G5
     - A constant-gm reference alone spreads the D2S current about 2:1.
     - medium
     - Constant gm less a Vgs/R share (F4).
     - Row d2s_current.

Review of the changed plan
--------------------------

One reviewer with only the specification and the changed plan worked cases through it by hand and with one-gate
decks:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G6
     - A NAND2 latch in the 2.6 GHz path adds its own delay, about 4 times larger at ss_cold than at ff_cold:
       54 ps of gap at ss_cold with a 16/16 um NAND2 and a three-inverter taper.
     - high
     - The NAND drives its partner and a 1/3 um inverter only, then five inverters taper by about 2: 20 to 27 ps at
       ss_cold for 1.9 to 5 ps at ff_cold in the whole run.
     - Rows lo_gap and lo_phase_level.
   * - G7
     - force_n changes only on a falling edge of lo_i_p, so entry would stall with the LO stopped.
     - none
     - No change: the tester pulses lo_i_p for every step, which gives the falling edge, and the clock gate is
       closed in RF mode.
     - Row test_entry (``lo_buffer_test_tb``, entry with lo_i_p stopped high and low).
   * - G8
     - At ff_cold a CML stage's low level holds both nfets of a DCVS converter on: 78% of vdd at best.
     - high
     - No CML stage is used (G2).
     - Row limiter_swing.
   * - G9
     - A taper into 0.6 pF of upmixer gates puts the limiter near 12.5 mA and the chip near 66 to 67 mW.
     - medium
     - Confirmed and worse: 14.4 mA in the limiter and 78.0 mW at tt. Fixed with the quad at 140 um and a
       30/72 taper (F2).
     - Row power.
   * - G10
     - With both pins of a pair high and no mismatch, releasing force leaves the latch undecided: both phases
       above vdd/2 for 1.56 ns at tt.
     - low
     - Listed, not fixed: the sequencer releases force with lo_i_p low, so only a Q pair stopped high meets it.
     - Scratch deck at tt; listed as lo_symmetric_release.
   * - G11
     - A start-up bypass that opens on the reference's start signal leaves a 70 ns tail.
     - low
     - The boost is held by its own RC timer for about 25 ns at tt and 35 ns at ss_hot.
     - Row startup.

Review of the envelope path
---------------------------

A clean run measured where settling and dc_test_agreement came from (cases F11 to F15), and one reviewer checked the
proposed next step by hand (H1 to H5), both recorded in the design review of the architecture, section Review of the
corners and model work. The rebuilt gate network, D2S lift and bias benches then went to one fresh reviewer with only
the specification and the changed plan, who worked cases J1 to J5 by hand and with one-device decks. Each row gives
the run or row that covers it:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F11
     - abtrim's RF runs read the biases 7 to 10 ns after an operating point with the LO stopped.
     - high
     - The LO runs from time zero with a quad switch on each side at the operating point, and every RF-mode reading
       waits until tap_cs, tap_cd, lift_bias, gate_cd and the driver's bias_out stop moving (trilevel_tx/bias.py);
       a bench whose biases still move fails.
     - Rows test_bias_shift, carrier_leakage, sideband, settling; the benches print bias_drift_of_limit.
   * - F12
     - The driver's gate tank sat near 2.1 GHz with a loaded Q near 4, so settling read 1.70 ns at ss_cold.
     - high
     - The gate is fed through 46 ohm of res_high_po and 3 pF, and the coil (3.9 nH) centres the tank on the carrier
       at a loaded Q near 1.3.
     - Rows settling and settling_corners.
   * - F13
     - In the DC test the lift pfet and the CS drain left saturation at the full-level static points.
     - high
     - The lift pfet at 520/1, a quarter of the old density, on a bias node of its own, with its current flattened
       over corners; the CD divider recompensated; the DC test's levels held 12 ns; the trim string's step narrowed,
       since RF A/B alone rises towards code 0, where the search ends (design notes, d2s).
     - Rows d2s_static_margin, d2s_lift_margin and dc_test_agreement.
   * - F14
     - The trim moves RF A/B and the DC test's A/B by different amounts, and neither reaches 1 at ff_cold.
     - high
     - Not fixed: no trimmed D2S element was found that fits the headroom (J2).
     - Rows trim_span, trim_step, trim_monotonic, ab_trim_error, trim_code_inside; pending.
   * - F15
     - The D2S current at code 8 spreads widely over mismatch, and its row had no samples.
     - medium
     - The threshold diode and its subtract mirror at nine times the area; a row with five samples at every
       corner, from an operating point (d2s_bias).
     - Rows d2s_current (four corners) and d2s_current_mismatch (five samples each); the second pending.
   * - H1
     - A gate Q set by the D2S's output resistance makes the gain rise with level, unseen by the DC test.
     - high
     - The series resistor sets the Q; the D2S sees 376 to 392 ohm at 2.6 GHz.
     - Scratch AC of the driver at four corners; rows settling_corners and dc_test_agreement.
   * - H2
     - An LO-level knob is invisible to the DC test.
     - high
     - Not used.
     - None needed.
   * - H3
     - The quad has no LO DC bias to set.
     - high
     - Not used.
     - None needed.
   * - H4
     - A load on the D2S output cannot make the static steps follow the RF ones.
     - high
     - No load added; the static excursion's damage is removed at the lift (F13).
     - Row dc_test_agreement.
   * - H5
     - A fixed 40 ns settle is short at ss_cold and ss_hot.
     - medium
     - Readings wait on the biases themselves (F11).
     - As F11.
   * - J1
     - A resistor lift cannot reach the CD gate's base: with the up_n leg at 1/3 the gate cannot rise above 2/3 of
       vdda (1.08 V at 1.62 V) while 16 mA in the CD device needs 1.17 V at ss_hot.
     - high
     - The lift stays a pfet current, made to hold its current down to 0.25 V of source-drain voltage. A resistor
       lift at a 0.27 divider met the headroom but lost 0.5 to 0.9 dB at the D2S output and left ab_dc_error at
       0.070 at ss_hot (design notes, d2s).
     - Rows d2s_static_margin and d2s_lift_margin.
   * - J2
     - A fixed resistor in the CD source gives the code almost no lever: a span of 0.003 to 0.014 against 0.12.
     - high
     - Not built. Measured: 2 ohm gave spans of 0.07 to 0.10 at ss_hot but 0.02 to 0.03 at ff_cold and 42 mV of
       headroom; a code-switched resistor carrying the stack current needs headroom the static points cannot spare.
     - Row trim_span; pending.
   * - J3
     - A 0.1 mV rule over instantaneous values cannot pass under the carrier's ripple.
     - medium
     - Each node is averaged over five carrier periods before the comparison 5 ns apart; tested on a ramp under a
       carrier.
     - tests/test_bias.py.
   * - J4
     - The series resistor shorted settles faster, so it is no planted fault for settling.
     - medium
     - The planted fault draws the resistor at a tenth of its width, about 0.4 kohm, which raises the gate Q.
     - Fault narrow_gate_feed, caught by settling at ss_cold.
   * - J5
     - Power at tt depends on the level and the code.
     - medium
     - Read on the chain bench's stream, mean level 0.275 V, at code 8; an envelope held at full level draws over
       70 mW (datasheet, Power).
     - Row power.
