# Design notes

Each entry is a failure met while designing, with its cause and the fix that was kept.

## lo_buffer

**Runt pulses at ss_cold.** With 1 um gates the cross NAND's x nodes took about 150 ps to rise and the phases never switched. Fix: stronger input, mux and NAND pull-ups and a keeper-sized partner pfet.

**Force at the cross stage.** force_n in a NAND3 at the cross-coupled stage gave a 66 ps gap and 28% duty at tt. Fix: force_n enters at the input and select NAND3s, one gate ahead of the non-overlap pair, so every path still passes through the pair.

**Current over budget.** Upsizing brought tt to 4.9 mA. Fix: last taper stage at fan-out 3.5 and a narrower mux pfet, 4.42 mA at tt.

**Gap and duty far apart over corners.** The gap at the 0.72 V switch turn-on level is 4 ps at ff_cold and 41 to 46 ps at the ss corners, where the phases reach only 1.37 to 1.43 V and their duty is about 35%, so each quadrant conducts about 50 ps of its 96 ps and the modulator output falls from 64 mV at tt to 12 mV at ss_cold. Cause: the gap is the non-overlap NAND's fall delay plus the rise and fall imbalance of a three-stage taper, and every sizing change moved the slow corners' gap 1.2 to 3 times as much as ff_cold's. A larger final taper made ss_cold worse (31.9% duty), because the earlier stages could not swing it within the pulse; stronger pfets gave overlaps of 24 to 35 ps; ss_hot and ss_cold reacted differently to the same change. No sizing was kept.

**Split output stage tried and not kept.** An output stage whose nfet and pfet gates are driven apart, with each pfet gate released by the partner's pull-down, brought the ss gaps to 27 to 33 ps and the ss phase peaks to 1.59 V, but took the buffer to 5.4 mA at tt and the ff_cold gap from 3.9 to 1.9 ps. In every version the ss_cold gap stayed about 26 to 31 ps above ff_cold's: delays ahead of the rise are about 2.3 times slower at ss than at ff, but the fall to 0.72 V only about 1.6 times. A delay set by a res_high_po and MIM, which barely moves over corners, is the next thing to try.

**Stacks and a weak keeper in the LO path.** The phases at ss_cold and ss_hot were still triangles peaking near 1.4 V after both sizing passes, while four plain inverters a phase switched the full swing at every corner. Fix: run, select and force moved to the static side (a transmission-gate input mux, open from the pin when run and force_n, from sel when not run and force_n, with a pull-down under force), so the 2.6 GHz path is one transmission gate, one interlock NAND2 and five inverters. The phases now peak at 1.02 to 1.05 of vdd at every corner (lo_buffer_tb, five samples).

**Slow interlock behind a loaded NAND.** With the interlock NAND2 driving a 1.5/4 um inverter and a three-inverter taper, its own delay was 40 ps at ss_cold and 17 ps at ff_cold, and the ss_cold gap was 38 to 80 ps. The x node also overshot vdd by 0.3 to 0.4 V through the partner's gate overlap. Fix: the NAND drives a 1/3 um inverter and its partner only, and five inverters taper by about 2 to the switch gates, so the gap is 20 to 27 ps at ss_cold for 1.9 to 5 ps at ff_cold (lo_buffer_tb, five samples, whole run).

**Too small a first inverter.** A 1/3 um first inverter driving a 5/12 um second stage did not swing at ss_cold (93 ps gap, 0.69 of vdd). Fix: every stage's fan-out near 2 while the edges are slow.

**Gap trim.** Weakening the last stage's nfet lowers the gap at ff_cold about 1.5 times less than at ss_cold, while the interlock's own delay scales about 2.4 times. Fix: the last stage's 16 um nfet sets the ff_cold margin, +1.9 ps in the worst of five samples with the LO 1% off 50% (whole run).

**Symmetric release.** With force_n released while both I pins are high and no mismatch, both I phases sat above vdd/2 for 1.56 ns at tt before the latch resolved (scratch deck at tt). Not fixed and listed (lo_symmetric_release): the sequencer releases force_n only with lo_i_p low, and a tester that stops the LO with both pins of a pair high gets it.

## phase_modulator

**Image at -21 dBc before the limiter.** With the I-phase switch always at the output side of a branch, the middle node of the quadrant 1 and 3 branches was connected to the output during the previous quadrant and shared its charge, while quadrants 0 and 2 charged theirs from their own baseband. The I and Q quadrants therefore saw different sampling, an I/Q gain error. Fix: in every branch the phase that rises first sits on the baseband side, so every middle node is charged from its own baseband before its quadrant. The image fell to about -70 dBc (scratch run at tt with pulse-source phases).

**Staircase sidebands near -27 dBc with a two-pole filter.** The review's single 3 GHz pole leaves the third harmonic at about 0.16 of the fundamental at the limiter, a 4φ phase error and sidebands near -22 dBc at LO - 30 MHz and LO + 50 MHz. A second pole did not reach the predicted -33 dBc, and doubling the first capacitor changed nothing. Cause: a pole below the carrier improves the third harmonic against the fundamental by at most a factor of 3, and the non-overlap gaps at the switch gates shorten each quadrant's conduction, which raises the staircase's third harmonic from 1/3 to about 0.6 of the fundamental. Fix: a three-pole ladder (switch and source into 0.2 pF, then two 560 ohm res_high_po sections), -30.3 dBc with ideal limiting at tt before the limiter's own bandwidth helps.

**No filter margin to give back.** The three-pole ladder loses about 12 dB at the carrier for 16.6 dB of third-harmonic rejection, and each dB given back costs about 0.7 dB of that rejection. The whole chain's sideband is -40.2 dBc at tt but -32.6 dBc at ff_cold, where the poles are highest, so relaxing the filter for the slow corners' amplitude would break ff_cold.

## limiter

**No gain at ss_cold from CMOS inverters.** A self-biased CMOS inverter idles near 1 uA/um at ss_cold because the two thresholds add up to more than vdd, and its gain at 2.6 GHz into an identical stage was 0.67 against 3.4 at tt, so the first cut did not limit at either slow corner. Fix: the gain stages are nfets with res_high_po loads (gain 3.1 to 4.5 a stage at every corner), followed by one self-biased CMOS stage that centres the level for the taper.

**Both sides leaned the same way in the static test at ss_cold.** The nfet stages' outputs sit near 0.9 V while the CMOS trip point is 0.72 V at ss_cold. Fix: cross resistors from each side's output to the other side's gate node, so a static differential saturates the chain while the common-mode offset stays small.

**Duty cycle near 54% at tt.** The CMOS stage's feedback holds its output mean at its own trip point. Fix: pfet four times the nfet, which gives 48 to 50%.

**Missed cycles at ss_hot with the real upmixer load.** Three stages swung only 0.1 V at the third output. Fix: a fourth nfet stage; duty 46.8% at ss_hot.

**Stability probe not set.** `alter @v.xdut.vprobe$loop[acmag]` read `$loop[...]` as a list index and left the probe at zero. Fix: the form `alter v.xdut.vprobe$loop acmag = 1`.

**No limiting at ss_cold in the whole chain.** With the 12 mV that the modulator delivers at ss_cold, the four nfet stages reach about 450 mV, but the self-biased CMOS stage and the first taper stage have less than unity gain at 2.6 GHz there, so a 34 mV offset at the CMOS stage's output holds both outputs at vdd. On the shared supply the resistor-loaded stages pass vdd's ripple on as common mode, and the 1 nH feed against about 41 pF of decoupling rings near 0.8 GHz with a Q near 10, so the limiter switched at the ring's rate (0.59 GHz, 540 mV tones) and its switching current kept the ring going. The per-stage loops are stable (74 to 133 degrees) and the limiter is still with the LO stopped. A larger CMOS stage did not help. Not fixed: the next attempt is a source-coupled nfet pair on a res_high_po tail in place of stages 4 and 5, a filtered local rail for the nfet stages, and about 5 ohm of res_high_po in series with part of the decoupling to damp the ring. limiter_tb and stability missed this because they feed vdd without the package coil and drive the modulator five times harder than the chain does at ss_cold. The stability bench now feeds vdd through the package's 1 nH with the domain's decoupling and damping; limiter_tb still drives the modulator from ideal inverters on a separate supply.

**Source-coupled stages tried and not kept.** Five source-coupled nfet pairs on res_high_po loads with a filtered local rail gave about 1.8 a stage at 2.6 GHz at ss_cold; a cross-coupled DCVS converter after them latched at tt, and a resistor-loaded converter behind a threshold-tracking level shift passed only 0.27 of a static difference, so the DC test failed at every corner and neither slow corner switched. No part of it was kept.

**Dropped cycles at ss_cold with the new buffer.** With the rebuilt buffer the modulator gives the limiter about 80 mV peak to peak at ss_cold against 177 mV at tt, and the four nfet stages and the self-biased stage left 8 of 16 cycles at lo_p over 6 ns; stronger taper pfets made it 4 of 16. Cause: the self-biased stage's input, through a 50 fF MIM, saw under half of vdd at ss_cold, so its output did not reach the rails and the slow first taper stage swallowed pulses. Fix: a fifth gain stage and a 0.16 pF MIM into the self-biased stage; no cycle is missed at any corner and the first taper inverter sees 0.97 to 1.02 of vdd (limiter_tb). The limiter draws 14.4 mA at tt into the drawn upmixer.

**lo_p at 81% of vdd at ss_cold.** Into the drawn upmixer, with 72 fF of its own lo wiring on each side, the taper's pfets at 2.4 times the nfets left lo_p peaking at 1.30 to 1.37 V at ss_cold. Pfets at 3.3 times the nfets in every taper stage reached 94% of vdd at ss_cold and 97% at ss_hot for 1.2 mA more at tt, but in the whole chain's DC test at tt some quadrant-2 readings fell between the two states, so D(0.25) halved and dc_step_ratio read 2.41. Not kept; the row limiter_output_level and the row startup, whose bench checks lo_p above 1.4 V, stand in the pending list.

**Stage currents cut by a third.** 4 um stages on 5 kohm loads saved 0.6 mA at tt but left ss_cold with 2 cycles of 16 over 6 ns. Not kept.

**Taper narrowed to the halved quad.** With the taper kept at 40/96 into the 140 um quad, lo_p reached 0.99 of vdd at ss_cold (limiter_tb) and the taper still drew 7.6 mA at tt. 24/56 with an 8/20 middle stage saved 2.6 mW more but left 0.86 of vdd at ss_cold. Kept: 30/72 with a 10/25 middle stage, 0.94 of vdd at ss_cold and at least 0.97 elsewhere.

**One subcircuit a stage.** The gain stages are one parameterised subcircuit, limiter_gain, and the stability bench probes each of the twelve loops through it; ngspice reads `$loop.vprobe` as one variable name, so the bench builds the probe names from variables of their own.

## upmixer

**Env-side switch at 12.4 ohm at ss_hot.** At 200 um the switch passing 0.5 V with its gate at 1.62 V and 125 C missed the 10 ohm rule of the plan. Fix: 260 um, 9.6 ohm at ss_hot (pm_switch bench).

**Quad halved for power.** At 260 um the quad's gates and wiring took about 5.4 mA of the taper's 10.3 mA at tt, and the chain drew 78.0 mW. The design review found that 65 mW needs the quad halved on both sides, at the cost of the 10 ohm rule. Fix: 140 um a switch (28 fingers, seven in each of the four rows). The env-side switch reads 17.6 ohm at ss_hot (pm_switch, env_switch), so the row env_switch_resistance stands unmet in the pending list. Its measured cost, with the quad alone changed (abtrim at tt and ss_hot): RF A/B at code 8 fell from 1.014 to 0.988 at tt and from 1.003 to 0.980 at ss_hot (0.015 and 0.013 at the D2S output), three to five times the review's 0.005, while the DC test's A/B stayed within 0.0005. So RF A/B moved towards the DC test's, and ab_dc_error at ss_hot fell from 0.117 to 0.092. The halved quad also loads up_p and up_n less: full level rose 1.4 dB at every corner (chain, scratch run: -0.25 dBm at ss_hot, 3.18 at tt) before the driver was cut.

**The 10 ohm rule against the power row.** Three widths are on record: 200 um (12.4 ohm at ss_hot), 260 um (9.6 ohm, with the chain at 78.0 mW at tt) and 140 um (17.6 ohm, kept). A third attempt took the kit's low-threshold nfet (nfet_01v8_lvt, which has the w=5, l=0.15 finger's bin): on scratch copies of the extracted upmixer with the fingers swapped and the wiring capacitances scaled with the array, pm_switch read 15.0 ohm at 140 um and 10.6 ohm at 200 um at ss_hot, so 44 fingers a switch (220 um) would meet the rule. The wider quad took lo_p's level at ss_cold from 0.94 to 0.76 of vdd (limiter_tb, row limiter_output_level at 0.9); the taper's last two stages at 48/114 and 15/35 brought it back to 0.92, and the chain then drew 72.4 mW at tt against 66.4 mW for the same scratch deck with the 140 um quad (chain, `signoff sim` of 68c3a31 and its scratch copy). Not kept: the row env_switch_resistance stays pending, out of reach while the power row holds at 70 mW.

**Extracted wiring on lo_p, lo_n, up_p and up_n.** The drawn upmixer adds 72 fF on each of lo_p and lo_n and 126 to 133 fF on each of up_p and up_n, against 30 and 20 fF estimated, and the whole chain's full level fell about 1 dB at every corner, to -2.65 dBm at ss_hot. Fix: the driver's gate coil from 5.8 to 5.3 nH, about 1.2 dB more gain at 2.6 GHz.

## d2s

**No headroom for the CD gate.** A 1/3 divider returned to a tap passes 2/3 of it, and no resistor network lifts its Thevenin voltage above vdda, so the CD gate could not reach the level that keeps the CS drain in saturation at ss_cold. Fix: a pfet current into the CD divider node, with the same divider in the replica's gate path so the CS gate tracks in full. The first lift current put the CD gate at 1.58 V at ss_cold, so the lift pfet was narrowed from 1.4 to 1.15 um.

**CD divider DC ratio 0.21.** The lift pfet's output resistance, about 200 kohm, loaded the divider. Fix: lift pfet at l=2, then widened to 6.5 um when the output DC fell to 0.2 V with the lower current.

**Envelope common mode expands the gain.** The quad outputs carry e/2 of common mode on both sides, 83 mV at the CS gate at full level, which raises the stack current about 2.8 times. With the D2S output loaded by the driver's series-resonant gate (about 45 ohm against 1/gm of about 25 ohm) the gain follows the current, so A/B at the D2S output was 1.04 to 1.24 and could not be trimmed to 1.

**D2S gain followed its current.** The driver's series-resonant gate loaded the D2S output at about 45 ohm. Fix: the driver's gate is resonated by a shunt coil, so the D2S sees about 455 ohm. A/B at the D2S output now crosses 1 inside the code range at tt and ss_cold.

**CS gate took about 200 ns to settle after a code change.** The divider legs were hundreds of kilohms against about 1.8 pF, and the tree output was slow as well, so the DC test read unsettled taps (A/B_dc near 0.98 at every code against RF A/B of 1.10 to 1.21). Fix: a pmos follower drives tap_cs, and the CS divider is 7.2k over 3.0k; the gate settles in about 4 ns.

**D(0) at -25 mV, D(0.5)/D(0.25) at 1.85.** Steps of the CS side kicked the CD gate through its Cgs and the 540 kohm CD divider took about 200 ns to recover. Fix: an 18k over 5.7k CD divider with a 130 um lift pfet (about 80 uA) and a follower of its own on tap_cd; D(0) is now -1 mV and the ratio 1.97 at tt.

**DC test compressed on both sides at ss_hot.** With the halved quad, ab_dc_error was 0.083 at ss_hot, at code 0, which the search picks because A/B_dc never reaches 1; code 8 read 0.053. A static scratch deck of the quad, trim_bias, D2S, test_tap and driver at ss_hot (A/B_dc 0.920 against abtrim's 0.917 to 0.929) split D = V(q0) - V(q2) in two. The CD side's steps fell to 0.905 of linear, because the lift pfet (Vdsat 0.21 V at ss_hot) came within 0.23 V of its source as gate_cd climbed e/3. The CS side fell to 0.934, because its drain dropped to 0.33 V as the stack went from 4 to 16 mA. In RF mode the lift sits behind the divider's capacitors and the output swings about 0.65 of the static value, so RF A/B expands with the common-mode current instead, most at low codes. Third attempt, not kept: the lift current made a Vgs/R share like the replica's (143 to 158 uA at every corner, against 118 uA at ss_cold and 175 at ss_hot from the constant-gm core) with the lift pfet at 250 um. ab_dc_error fell to 0.071 at ss_hot, but rose to 0.039 at tt and ss_cold and to 0.013 at ff_cold. test_bias_shift rose to 5.0 mV at tt and 4.2 at ff_cold (abtrim, four corners). A 220 um lift pfet gave 0.074 at ss_hot but dc_step_ratio 1.857 at ss_cold. The CS device at 700 um raised A/B_dc to 0.960 and RF A/B to 1.040 with it. Both devices at 700 um, the CD device at 600 or 700 um, or its body tied to its source each left the D2S-output gap at 0.066 to 0.090 (scratch, ss_hot). The row dc_test_agreement stands in the pending list after three attempts: the lift pfet at l=2, the halved quad and this lift share.

## trim_bias

**Tap collapsed to 0.73 V at ss_cold.** The taps sit near 1.1 to 1.3 V, where the transmission gates' nfets are off at 1.62 V and small pfets were in weak inversion while carrying 6 uA of divider current. Fix: divider resistors tripled (2 uA) and tree pfets widened to 20 um; the tap stays within 10 mV of its code.

**Follower offset raised the D2S current to 10 mA.** Fix: a follower of matched density inside the replica loop, and a larger replica.

**A Vgs/R reference and a five-transistor OTA buffer both failed at ss_cold.** A 1.26 V pfet diode above a 0.75 V nfet does not fit in 1.62 V, and the OTA's mirror diode pushed its input pair into triode; the D2S fell below 1 mA in both. Neither was kept, so the string's current still comes from a (vdda - Vgs)/R reference and the D2S current at code 8 spreads from 1.9 to 6.6 mA over corners.

## driver

**Passband centred at 3.45 GHz.** The first load network peaked too high. Fix: a larger tank MIM at the drain and a 3 nH series coil, which moved the peak near 2.75 GHz.

**Load network could not step up.** A shunt Lp-Cp at the drain followed by a series Ls-Cs to the load makes the drain swing at least as much as the load. Fix: a feed coil resonated at the drain, a series coil with a DC block, and a shunt MIM at rf_out, so the drain swings 0.84 of the load voltage.

**Gain followed the supply and resistor corner.** A bias from a res_high_po off vdda gave 8.9 to 20.4 mA over corners and a gain from 1.9 to 4.2, so full level spread from -5.1 to +3.7 dBm. Fix: a constant-gm reference (beta multiplier with a start-up branch) whose gm tracks 1/R.

**Reference at l=0.15 did not hold gm.** Short-channel effects and a different drain voltage from the main device gave 48 to 79 mS over corners. Fix: reference and main device both at l=0.3.

**K branch near triode at ss_cold.** The mirror node sat at 0.26 V. Fix: pfet mirror widened to 60 um.

**Slow start-up.** The wake node lagged the supply ramp and the kick was weak. Fix: kick nfet 4/0.15 and pull-up at l=2. The reference still takes 100 to 200 ns to reach full current, so the startup bench runs 250 ns.

**No high input impedance from the first shunt coil.** At 3.4 nH the coil and the small input capacitor formed a series resonance of about 14 ohm. The coil must resonate with Cgs alone: 5.8 nH.

**Full level fell 2.7 dB without the gate step-up.** Fix: feed coil 3 nH, tank MIM smaller, series coil 3.5 nH and no shunt MIM at rf_out, which raised the gain from the gate from 2.25 to 3.2 at tt. The retune gave up the step-up towards the load: the drain now swings 1.35 times the load voltage, and compression at ss_hot is +3.03 dBm against the +6 dBm aim.

**Driver bias moved 50 mV in the DC test.** D2S output steps coupled through the 3.2 pF input capacitor into the slow constant-gm node. Fix: the gate coil returns to a MIM of its own that reaches the bias through 14 kohm, and the input capacitor is 0.6 pF; the bias now moves 2.2 mV.

**Shorter driver devices moved the gain change to tt.** At l=0.15 or 0.2 the ss_cold gain change fell to 0.04 dB but tt rose to 0.17 to 0.22 dB. Kept at l=0.3, with 0.154 dB at ss_cold.

**Power reached 70.97 mW at tt.** Fix: driver degeneration raised so the stage draws 14.3 mA; this cost compression margin (3.03 dBm at ss_hot).

## trim_bias, second pass

**Replica ratio over corners.** I_D2S / I_replica spread from 83 to 138, because the replica's drain sat at the string's foot, 0.1 to 0.15 V below the D2S output, and the w=4.5 replica was in another model bin than the w=450 D2S devices (the bins split at w=7 um). Fix: the replica is a 1/60 copy of the whole CS-CD stack with w=7.5 devices and its gates from copies of both dividers; the ratio is 68.3 to 69.8 at every corner.

**Reference spread.** A constant-gm core alone gave 0.63 of tt's current at ss_cold. Fix: the replica current is the Vgs/R current of a diode, taken as the core current less the diode current outside the loop; it spreads 0.93 to 1.10 of tt. D2S current at code 8 is now 3.82 to 4.21 mA over corners in the whole run, against 1.89 to 6.63 before.

**A Vgs/R share across the core diode did not start.** With a resistor across the constant-gm diode the zero-current state stayed stable, and the kick held the core at a point it drove itself. Fix: the share is made in a separate diode and subtracted from a second feed.

**String lifted at power-up.** The tree's pfet pass gates coupled the vdda ramp into the string through their junctions, so tap 8 reached 1.2 V and the taps overshot to 1.7 V. The taps sit at 0.2 to 0.4 V, where pfets do not conduct anyway, so the tree is nfet-only.

**Taps took 50 to 90 ns to start.** The core's mirror node carried 2.8 pF and the wake node took 10 ns to rise, and the 18k CD divider against 1.9 pF took 11 ns a time constant. Fix: l=0.5 mirror pfets (0.7 pF), 50 fF from wake to vdda so the kick acts from the ramp, and a 7.2k over 3.0k CD divider with about 210 uA of lift; the taps, lift_bias and D2S gates stayed within 1% from 22 to 29 ns after the ramp (trim_bias_tb) with the l=1 lift pfet.

**D(0.5)/D(0.25) at 1.87 at ss_hot.** With the CD divider at 7.2k over 3.0k, the l=1 lift pfet's output resistance at 125 C loaded the divider, so the CD side's DC ratio fell to 0.305 against 0.342 on the CS side (gain match -10%) and dc_step_ratio read 1.87 in the whole run. Fix: the lift pfet at w=260, l=2 (and its replica at w=52, l=2): gain match -2.1% at ss_hot and +3.6% at tt (d2s_tb), dc_step_ratio 1.91 to 1.97, and ab_dc_error at ss_hot from 0.180 to 0.117. Its four times larger gate area on lift_bias slowed the start at ss_cold to 48 ns (row bias_startup, listed).

**Trim has almost no lever on A/B.** Across the 16 codes the D2S current moves from about 2.3 to 6.3 mA, but A/B at the D2S output moves only 0.03 to 0.05 (d2s_tb: 1.036, 1.015 and 1.004 at codes 0, 8 and 15 at tt; 0.958 to 0.952 at ff_cold). A/B follows the envelope's common mode, which lifts the stack current 2.8 times at full level, more than the CS bias. Not fixed: the trim cannot reach 1 at ff_cold, and a wider string cannot make A/B cross 1 inside codes 1 to 14.

**Mismatch spreads the D2S current.** Four samples at ss_cold gave 2.01 to 4.39 mA at code 8 (tap_cs sigma about 30 mV) from the small replica devices and followers, the l=0.15 subtract mirror and a threshold diode carrying 3 uA. Not fixed; the row d2s_current has no samples.

**Kit trap.** nfet_01v8 at w=0.42 and l=20 fails parameter checking at ss (Pclm is not positive), and l=30 has no model bin. Fix: two l=8 devices in series.

## d2s, second pass

**The DC test's static points left saturation.** In the DC test the stack goes from 4 to 16 mA at full level in quadrant 0, and in quadrant 2 gate_cd climbs e/3 towards the lift pfet (260/2, Vdsat about 0.234 V at ss_hot), which lost 1.6% of its current at 0.25 V. Fix: the lift at 520/1, a quarter of the density for the same gate area, holding its current within 1% down to 0.25 V at ss_hot, on a lift_bias of its own whose current (1.35 core currents less a threshold-diode current) spreads 1.2 times from ss_cold to ss_hot against 1.7 for the core alone, so gate_cd's base sits in the window both static points need; the CD divider's lower MIM at 0.74 pF, since the wider lift adds 0.25 pF of drain. At code 8 the smallest Vds - Vdsat of the CS and CD devices at the two static points is 0.077 V (ss_cold) and the lift's margin 0.126 V (ss_hot) (d2s_tb, scratch run; rows d2s_static_margin and d2s_lift_margin). In the static deck at ss_hot the CD side now reads 0.98 of linear against 0.90.

**A resistor lift cannot reach the CD gate's base.** With the up_n leg at ratio k, a divider whose other legs return to vdda or below holds the CD gate under (1 - k) of vdda, 1.08 V at 1.62 V for k = 1/3, while 16 mA in the CD device needs 1.17 V at ss_hot (its Vgs is 0.90 to 0.92 V there with body effect). At k = 0.27 (a 2.7 kohm lift from vdda) the margins were met, but the D2S output at full level fell 0.5 to 0.9 dB and ab_dc_error stayed at 0.070 at ss_hot (abtrim, scratch branch). Not kept.

**The CS side compresses in both modes.** At code 8 the CS side reads 0.864 of linear at ff_cold with 0.18 V of margin, and moving the base 80 mV changes it by about 0.02, so it is the device's own law at 16 to 27 mA, not headroom, and the RF run sees it too. It is why A/B in both modes sits near 0.94 at ff_cold.

**The DC test read its steps moving.** With 4 ns holds the CS-side steps still moved 1.2 to 1.9 mV a ns at ss_hot when read, and A/B_dc read 0.017 below the static operating point. Cause: the CS divider is not compensated at every corner, since the CS gate's share of the lower capacitance follows the process while the MIMs follow the capacitor corner (RF against DC ratio 0.361 against 0.342 at ss_hot, 0.320 against 0.344 at ff_cold), and its pole is about 4 ns. Fix: 12 ns holds, and the bench fails a level whose reading moved more than 0.5 mV in its last ns (0.38 mV at worst, ss_cold); the hold after a code change is 4 ns, since the zero level that follows it holds another 12, but each quadrant's first code waits 28 ns, because after the quadrant changes the biases take tens of ns: code 0 at ss_hot read A/B_dc 0.979 with 4 ns there, 0.967 with 12 and 0.965 with 28.

**No trim lever shared by both modes.** Over the 16 codes A/B in the DC test moved 0.014 at ss_cold, 0.015 at tt, 0.024 at ss_hot and 0.0075 the other way at ff_cold (abtrim, scratch branch, before the string's step was narrowed), against a span of 0.12 wanted. Tried: a fixed 2 ohm res_high_po between the CD source and the output raised A/B in both modes alike (+0.055 RF and +0.06 DC at ff_cold, +0.015 and +0.019 at ss_hot) and gave spans of 0.072 (DC) and 0.100 (RF) at ss_hot but 0.022 and 0.027 at ff_cold, for 42 mV of headroom that takes ss_cold under the 50 mV margin; 4 ohm reached 0.122 at ss_hot only by pushing the CS device into triode at code 15. A code-switched resistor would carry the stack current through its switches and needs the same headroom. Not kept; trim_span stays pending.

**DC test and RF mode 0.051 apart at ss_hot, code 0.** With every reading settled, A/B in the DC test at ss_hot rises from 0.952 at code 8 to 0.965 at code 0, where the search ends, while RF A/B rises from 0.977 to 1.016, so dc_test_agreement read 0.051 (abtrim, `signoff sim` of the change). RF A/B rises about 0.0048 a code towards code 0 against 0.0016 in the DC test, because the D2S's output resistance, which the driver's gate network loads at about 300 ohm in RF mode only, grows as the code lowers the stack's current (2.1 mA at code 0 at ss_hot). Fix: the string's step at 96 ohm in place of 160, so the codes span 2.6 to 4.6 mA at ss_hot; dc_test_agreement reads 0.016 to 0.037 over the corners (abtrim, `signoff sim`), and the trim's span, which was already short, falls further (trim_span).

## trim_bias, third pass

**The D2S current spread widely over mismatch.** Five samples at each corner gave 0.74 to 6.94 mA at code 8 (d2s_bias), from the 0.42/0.15 threshold diode and its subtract mirror: the replica current is four core currents less four diode currents, so the mirror's error is multiplied. Three attempts, with the row d2s_current_mismatch still pending: the diode and the mirror at 4.2/1.5 (100 times the area) took the spread down to 0.19 to 0.39 mA of sigma, but the long device lost the short-channel threshold spread that cancelled the resistor corner, so the nominal current spread 1.30 times over corners (3.16 to 4.17 mA; 3.50 to 4.64 with the resistor retuned); three 0.42/0.15 devices in series, three times in parallel, kept the corner spread at 1.18 but their mismatch gave 0.43 to 1.02 mA of sigma; 1.26/0.45 with the resistor at l = 56 gave 3.28 to 4.89 mA over the 20 samples, one outside (kept). With the lift share added afterwards the 20 samples spread 2.99 to 5.14 mA, five outside; scaling the share's mirrors 16 times in area, taking the lift from the core instead, or doubling the replica stack each left the spread within 0.1 mA of that, so its cause is not found.

**Lift node slow to start.** The lift node carries the 520/1 lift and its replica, and with the old kick it took about 25 ns to fall, so the core wobbled and the biases settled in 57 ns at ss_cold. Fix: a kick of w = 8. bias_startup read 40.8 ns at ss_cold in a scratch run (47.9 before) and 45.4 ns in the clean-clone CI of 51f4c1d, after the threshold diode changed, still over 30 ns.

## trim_bias, fourth pass

**Biases settled 45 ns after power-up at ss_cold.** Waveforms of trim_bias_tb at ss_cold (scratch copies of the `signoff sim` deck, where the attempts below also ran) showed three slow parts in series. Until the CD tap's follower takes hold, tap_cd and gate_cd rise only on the tap source's 65 uA and the lift's 140 uA (ss_cold) into about 3.9 pF against the 7.2 kohm to up_n, a time constant near 28 ns, so tap_cd reached its level at 38 ns. The lift node carries 884 um of l=1 gate (about 7 pF) on a 70 uA diode (ss_cold), and after the short kick it relaxes with a time constant near 6 ns. Each D2S gate sits behind its divider, 2.4 kohm against about 2 pF, about 5 ns, so it needs 4.6 time constants, 23 to 26 ns, after its tap arrives; that is the floor. Attempts:

1. A stronger kick on the lift node alone, w=16 to 48: 30.3 ns at ss_cold with w=16, but 26 to 38 ns at tt and ss_hot, because the lift node overshoots and the replica's CD gate, which has almost no capacitance, carries the overshoot into the replica loop and the taps.
2. With the lift and CD tap changes of attempt 3 and a lift kick of w=12 or 16, a MIM on the replica's CD gate, so that it lags as the D2S's does: 19 to 25 ns at the four corners with a 16 um square, but 23 to 39 ns with 20 um and 28 to 46 ns with 24 um, since the taps then overshoot and reach their band only on that overshoot. Too fragile; not kept.
3. Kept: the lift diode at the lift's size and current (520/1, 180 uA at tt), the CD tap's source and follower at three times their width (320 uA at tt), the lift kick at w=16 and the core kick at w=6. bias_startup reads 28.1, 22.8, 28.3 and 18.3 ns at ss_cold, tt, ss_hot and ff_cold (`signoff sim` of trim_bias_tb, and the clean-clone CI of 68c3a31), and 19.6 to 28.3 ns at the four crossings (`signoff sim` of the crossings' trim_bias_tb). The last to settle is a D2S gate at every corner but ff_cold. d2s_bias moved the static margin from 0.077 to 0.083 V at ss_cold and the lift margin from 0.125 to 0.151 V at ss_hot, and the replica loop's phase margin stays 73 to 80 degrees (`signoff sim` of d2s_bias and bias_stability).

**Where the D2S current's mismatch comes from.** Sixteen mismatch draws at tt (scratch copies of the d2s_bias deck before the LO path replaced its ideal sources, seeds 11 to 26), each with mismatch on in one group of devices only, give a sigma of 0.46 mA at code 8 with every device drawn, against 0.34 mA from the threshold share (its pfet mirrors 0.18, its diode and subtract mirror 0.17, its resistor 0.02), 0.24 from the replica stack (its CS device 0.19, its CD device 0.01), 0.18 from the followers (the CS side's 0.15), 0.16 from the D2S itself, 0.11 from the core and 0.06 from the replica's dividers; the lift share and the string each give under 0.02. No group dominates: the replica current is four times the difference of two currents, so each mirror's error is doubled, and the ratio devices sit at short length for the corner tracking. With ff_cold's nominal current at 4.54 mA, 0.26 mA under the limit, the 20 samples need a sigma near 0.13 mA, about a sixteenth of the variance, so about sixteen times the area in every group (not tried: the pfet mirrors alone would then put several pF on the mirror node, whose settling the start-up row rests on). The row d2s_current_mismatch stays pending on its three attempts (trim_bias, third pass). The lift share itself adds nothing, so the wider spread seen after it came from the draws: adding devices changes what each device draws, as the LO path's devices did when they took the ideal sources' place in d2s_bias, where they carry none of the D2S current, moving the 20 samples from 3.02 to 5.18 mA to 2.99 to 5.23 mA.

## driver, second pass

**Slow start of the gate feed.** The first cut's driver took 100 to 200 ns to reach its bias: 14 kohm into 4 pF at the coil return, and a reference that stalled for 20 ns near its start point while it carried that charge. Fix: the gate feed hangs on an output leg of its own, a copy of the reference branch, so the loop never carries the load; a timer of 33 kohm into 1 pF holds a leg four times stronger in parallel for about 25 ns at tt (35 ns at ss_hot), and the isolation resistor, drawn for 0.5 kohm, is about 0.88 kohm in the kit. The coil return is within 1% by 50 ns at every corner (scratch deck of the driver alone). The pfet switch opens one inverter before the nfet switch; the other order dumped the boost current into the plain leg and kicked bias_out 0.3 V high at ss_hot.

**A half-size output leg sat 17 mV high.** A 2.35 um diode fed by a 30 um pfet sat above the 4.7 um reference through the narrow-width effect, and the stage drew 1.3 mA more at tt. Fix: the leg is a full copy of the reference branch.

**Cascode gate below vdda made compression worse.** A divider putting the cascode gate at 0.78 or 0.83 of vdda gave -1.7 dBm at ss_hot against +3.0 with it at vdda. Cause: at the current peak the main device's drain, the cascode's source, fell under its own overdrive, so the main device, not the cascode, went into triode. Fix: the cascode gate stays at vdda and the cascode is widened from 224 to 336 um, so its Vgs at the current peak leaves the main device more room: +3.65 dBm at ss_hot on the compression scratch deck, and 4.75 dBm in the whole run with the 5.3 nH gate coil. The largest |Vds| or |Vgd| of either device over the chain's stream is 1.47 V at ff_cold (row driver_device_voltage).

**Envelope steps overshoot 13%.** The gate tank resonates near 2.1 GHz with Cgs and the input capacitor, so the carrier sits on its slope and the envelope sees a complex pole. Three attempts, none kept: the tank centred at 2.6 GHz (3.9 nH) with 130 to 200 ohm across it settled in 1.32 to 1.45 ns at ss_cold with the quad driven from 10 ohm, but the D2S then saw 74 ohm instead of 470; 300 ohm across the original tank settled in 1.13 ns on that deck and 1.37 ns in the whole chain at ss_cold, but cost 1 dB of gain and left compression at +3.15 dBm at ss_hot; 400 and 500 ohm settled in 1.17 and 1.19 ns on that deck for +3.26 and +3.33 dBm. The row settling stays pending; with the halved quad and the 450 um driver it reads 1.70 ns at ss_cold (whole run of 722b92a).

**Constant-gm rescale for less current.** A main device of 375 um against 64 reference units with 25% more degeneration, which keeps gm in square law, lowered the stage current by only 4% (14.7 to 14.1 mA at tt), since the devices are short-channel. Not kept.

**Short main device for less current.** With the main device at l=0.15 and its diode leg scaled, the stage drew 5.2 to 8.7 mA at tt and the gain rose, but driver_gain_change failed: 0.16 to 0.25 dB at tt and 0.65 to 1.5 dB at ff_cold, where full level reached 5 to 9 dBm (driver_tb, four corners). A res_high_po of about 400 ohm across the gate coil brought the gain back to the first cut's and tracked the constant-gm reference's 1/R, but left 0.18 dB at tt and 0.6 dB at ff_cold. Not kept.

**Wider short device at 7 to 10 mA.** At 450 um and l=0.15 the gain change fell to 0.04 to 0.10 dB at tt and ss_hot, but ff_cold compressed by 0.33 to 0.36 dB at 3.8 to 4.1 dBm whatever the current (15.6 mA gave 0.35 dB), and ss_cold, where the constant-gm reference gives half of tt's current, expanded by 0.21 to 0.40 dB. At l=0.3 and 450 to 600 um the stage stayed linear (0.02 to 0.07 dB) but full level at ss_hot fell to -2.8 and -4.3 dBm on driver_tb; a 1 pF input capacitor gave the gain back and the compression with it (0.15 to 0.33 dB). Not kept. Cause, for the power row: the stage's linearity is set at the corner with the highest output, ff_cold, where full level sits about 6 dB above ss_hot's; the first cut's 15 mA there keeps 0.11 dB. A driver of 8 to 9 mA, which 65 mW needs, would need that spread cut to about 3 dB. The row power stays pending at 78.0 mW.

**Wide main device at 10.4 mA, with the halved quad.** The attempt at l=0.3 and 450 um (output leg 10 um, 4.6 nH gate coil) had stayed linear but left full level at ss_hot at -2.8 dBm on driver_tb. With the quad halved, the chain gives 1.4 dB more at every corner, and the same driver reads -1.50 dBm at ss_hot and 1.15 at tt in the chain (scratch run at the 4 ps step; -1.52 and 1.14 in the whole run of 722b92a at 8 ps), a gain change of at most 0.085 dB (abtrim), compression at +3.81 dBm at ss_hot and 10.4 mA at tt against 14.6. Kept. The old driver with the halved quad would have seen 0.18 to 0.20 dB of gain change at ss_cold and ff_cold on driver_tb, where the full level had risen.

## driver, third pass

**Envelope steps rang in the gate tank.** Settling read 1.70 ns at ss_cold: the gate tank sat near 2.1 GHz with a loaded Q near 4, and the gate overshot 16 to 24% at each step. Fix: the D2S feeds the gate through a 46 ohm res_high_po and a 3 pF MIM, and a 3.9 nH coil centres the tank on the carrier. The series resistor sets a loaded Q near 1.3; the D2S's 15 to 25 ohm is the smaller share of it, and the D2S sees 376 to 392 ohm at 2.6 GHz (scratch AC at four corners). Gate over D2S output is 0.87 to 0.885 at the carrier, against 0.83, so full level is kept. Settling reads 0.75 to 0.91 ns at the four corners (settling bench, scratch runs before the bench waited on its biases).

**The gate bias moved with the D2S output's DC at ff_cold.** The first cut, with the coil return as it was, settled in 0.83 to 0.93 ns at tt, ss_cold and ss_hot but 1.91 ns at ff_cold with two steps unsettled. The D2S output's DC fell from 0.59 to 0.41 V over 10 ns after the operating point, and through 3 pF the gate bias dipped 37 mV and recovered through about 1.4 kohm (the isolation resistor and the 10 um diode), so the gain rose 8% after the bench had read its targets. The isolation resistor alone at 150 or 240 ohm left 8.7 to 9.8% at 1.2 ns, because bias_out itself moved; a twice stronger leg left 4.7%. Fix: a 150 ohm return from an output leg four times stronger (2.6%), at the same stage current.

**A quarter of the carrier on the coil return.** With the 150 ohm return the 4 pF MIM left the coil return at -11.6 dB against the gate, lost in the resistor: full level at ss_hot fell to -1.84 dBm and compression to +3.41 dBm. Fix: 8 pF, with the coil at 3.9 nH, which gave about 0.2 dB back (-1.65 dBm and +3.50 dBm, scratch runs).

**Not kept.** The stage current 6% higher moved the gain change at ff_cold (driver_tb) from 0.150 to 0.146 dB for 1.1 mW.

**Settling budget.** Phasor error as a fraction of the step 1.2 ns after each edge at ss_cold (scratch copy of the settling bench saving each stage's node):

| Node | 0.5 to 0.25 | 0.25 to 0 | 0 to 0.5 | 0.5 to 0 | 0 to 0.25 | 0.25 to 0.5 |
|---|---|---|---|---|---|---|
| up_p | 0.018 | 0.259 | 0.002 | 0.130 | 0.017 | 0.002 |
| up_n | 0.015 | 0.209 | 0.004 | 0.106 | 0.011 | 0.007 |
| d2s_out | 0.004 | 0.033 | 0.004 | 0.018 | 0.003 | 0.009 |
| gate | 0.005 | 0.026 | 0.003 | 0.014 | 0.003 | 0.006 |
| rf_out | 0.040 | 0.038 | 0.013 | 0.022 | 0.006 | 0.009 |

With the old gate network the gate read 0.088 to 0.166 and rf_out 0.102 to 0.178. The quad's outputs read large on steps to zero because their carrier there is only the LO feedthrough, a small step in absolute terms; the D2S output, which sums both sides, stays under 0.033.

## sequencer

**No reset with test_en low from time zero.** The registers reset on the falling edge of test_en in simulation, and a test_en held low from the start gives none, so every output stayed unknown in Icarus (reset_unknowns 6) and in ngspice under d_cosim, while silicon resets by level from power-up. A simulation-only wrapper that held test_en high for the first picosecond served the ngspice benches but not the reset test. Fix: test_en reaches the registers through an always_comb wire, which the language runs once at time zero after the registers' processes have started, so the low level arrives as an edge; it synthesises to a wire. The wrapper is gone.

**force_n missed its half-period path at the tester's first step rate.** With lo_i_p pulsed 2 ns apart and 0.4 ns high, the flow gave -2.0 ns of slack at the slow corner and -0.36 ns at the fast one: force_n is decoded from the step and taken on the falling edge, and clock to output plus the decode take about 2.4 ns at the slow corner. Fix: the datasheet allows one step every 8 ns with 4 ns high, and the SDC constrains that; slack is +0.88 ns slow and +0.28 ns fast with no violation. The analog test-mode benches still pulse every 2 ns, since the sequencer's model in ngspice has no gate delays.

**Two steps for one tester pulse.** The adc bridge's band between in_low and in_high gives an unknown state, and 0 to X to 1 is two rising edges to Icarus. Fix: one threshold at vdd/2 for both.

**Exit race with lo_i_n stopped high.** With the exit force released on the rising edge of lo_i_p, both I chains were armed at once and their non-overlap NANDs raced to a -1.8 ps gap at tt. Fix: force_n changes on the falling edge of lo_i_p that follows each step.

## trilevel_tx

**Supply ring near 0.8 GHz.** The package's 1 nH against about 41 pF of plain decoupling rang with a Q near 10: vdda swung 110 mV for several nanoseconds after each operating point and the RF bias taps followed it, and on vdd the limiter's resistor loads passed it on as common mode. Fix: each domain has a second 36 pF behind 5 ohm of res_high_po, about the ring's characteristic impedance.

**Power over 70 mW after the slow-corner fixes.** The rebuilt LO buffer draws 6.1 mA against 4.4, the limiter's fifth stage 0.6 mA more, and the D2S is now centred at 4.1 mA at code 8; the D2S stack current rises with the envelope's common mode to 7.0 mA at mid level and 11.4 mA at full level at tt (scratch deck of the quad, D2S and driver), so the chain draws 78.0 mW at tt. The upmixer gates, which most of the limiter's current charges, cannot shrink while env_switch_resistance holds them at 10 ohm. Fix, in three parts (chain at tt): the quad halved to 140 um (73.4 mW), the limiter's taper narrowed to it (about 72 mW) and the driver at 10.4 mA from a 450 um device (64.58 mW). The price is the env-side switch at 17.6 ohm at ss_hot against the 10 ohm row, which stands unmet in the pending list.

**Whole run over 30 minutes on 8 cores.** The clean-clone CI took 48.4 minutes: 314 minutes of one core for trilevel_tx, of which the sideband bench's twenty runs (a 120 ns chain run and the model's 54 ns block run each) took 210. One 120 ns chain run at tt took 283 s alone on the machine (159,336 iterations). Tried: a 12 ns settle in place of 20 ns moved ss_cold sample 2 by 0.75 dB, not kept; an 8 ps step cap in place of 4 ps took 228 s with the sideband tones within 0.4 dB, kept for every carrier run; the sequencer built with Verilator for d_cosim in place of Icarus took the same 159,319 iterations and 283 s, because the cost lies in the bridges' events and the iterations they add, not in the logic simulator, not kept; Gear integration at 8 ps took 369 s against 322 s under the same load, not kept. With static sources in place of the sequencer the run took 202 s, but the chain must run the real sequencer. The row ci_time stood in the pending list until the entry below.

**Whole run too long for a 2-core machine.** The clean-clone CI of b2c98c0 took 324.5 minutes of one core for trilevel_tx (tools/bench_times.py), 207.6 of them in the sideband bench, and on 2 cores would have taken about three hours against CI's two. Measured on 40 ns of the sideband bench's chain deck at tt, sample 1, eight runs at once, one a core:

| Deck | Time points | Rejected | Newton iterations | Seconds |
|---|---|---|---|---|
| sequencer in co-simulation, pulse LO, sparse solver (as it was) | 12,280 | 2,152 | 44,734 | 128.2 |
| the same with KLU | 12,344 | 2,191 | 44,938 | 101.6 |
| sequencer pins at the reset levels, pulse LO, sparse | 7,504 | 7 | 28,716 | 82.5 |
| the same with KLU | 7,504 | 7 | 28,717 | 62.9 |
| pins at the reset levels, tanh LO, sparse | 5,010 | 0 | 20,508 | 61.7 |
| the same with KLU (kept) | 5,010 | 0 | 20,508 | 45.7 |

Causes: the bridges' events force time points at every lo_i_p crossing and back the step out about twenty times a carrier period, and any XSPICE device sets trtol to 1; the four pulse sources put sixteen breakpoints in each carrier period, after each of which ngspice cuts the step to a tenth and the integration order to one; the sparse solver is about a quarter slower than KLU on these 1,774 equations. Fix: benches that never raise test_en (sideband, leakage, settling, startup, the model's block runs, abtrim's RF runs, lo_buffer_tb and limiter_tb) take cells/sequencer_held.spice, the sequencer's own pin cells with their inputs tied to the reset levels, while the chain bench at every corner and the DC test keep the logic in co-simulation, and the chain shows its outputs at the reset levels from 1 ns on (row sequencer_static); the LO pins are tanh of a sine with the trapezoid's 32 ps from 10% to 90%, starting low as the pulses did; and the header selects KLU, which the noise deck turns back to the sparse solver. The model's sideband from the phase run at tt was the same to 0.001 dB with either solver (scratch copies of the model bench's phase run). In the sideband bench at tt (`signoff sim`, five samples) one 120 ns chain run took 107 to 134 s with eight runs on the machine, against 450 to 470 s for b2c98c0 with ten.

The figures moved for two reasons, and each move beyond a tenth of its row's margin is one of them (clean-clone CI of 2fcaf07 against that of 722b92a). The LO's shape moved the phase run: in scratch copies of the model bench's phase run at tt, the model's sideband went from -38.76 to -39.26 dBc with the tanh LO, and to -39.14 dBc with the same trapezoid written as an expression with no breakpoints, whose corners fall between time points, so about half a dB of that figure depends on how the LO's edges are resolved. The chain's worst sideband at each corner moved by at most 0.24 dB, so model_agreement moved by up to 0.5 dB (ss_cold 0.66 to 0.93, ss_hot 1.22 to 0.98, ff_cold 0.94 to 1.41 dB); limiter_output_level at ss_cold went from 0.937 to 0.928 of vdd; limiter_tb changed in both ways, which were not separated there. The held pins removed a start-up state: in co-simulation the logic's outputs are low at the operating point, so every RF-mode bench started with run and force_n low, the LO path stopped and forced, and trim_bias's taps 32 and 80 mV above their running values at tt (abtrim's RF run at code 0, `signoff sim` of b2c98c0 and of this change); they then crept back over tens of nanoseconds, and the benches that read early in the run read them moving. abtrim's RF runs read 10 to 22 ns after the start: at tt test_bias_shift is now 0.06 mV (3.95 before), RF A/B at code 8 0.984 (0.990), the trimmed A/B 1.007 (1.018) and driver_gain_change 0.10 dB (0.003). The leakage bench, which reads the zero-level carrier 5 to 8 ns after the start, moved most at ss_hot (-45.5 to -43.1 dBc); which of the two causes moved it was not separated.

Tried on scratch decks and not kept: device bypass (15% less time, 0.56 mV on rf_out's 0.38 V, and it skips device evaluations in every bench); `set xtrtol=7` in the DC test, which gave that run 45% less time and the same readings within 0.07 mV, but iq_gap_test fell from 9.07 to 8.74 ps at tt, near a tenth of its 4.1 ps margin at ff_cold, where it was not run; abstol 1e-9 and vntol 1e-5, which left the Newton iterations within 1%. The clean-clone CI of 2fcaf07 cost 139.3 minutes of one core for the three configurations with their faults (tools/bench_times.py; sideband 67.8, abtrim 17.8, where the DC test in co-simulation is now the longest run) and took 20.7 minutes on 8 cores; pinned to 2 cores it took 56.4 minutes (114.5 minutes of one core) with identical figures.

**RF-mode benches read moving biases.** The benches started from an operating point with every LO pin low, so the quad was open and up_p and up_n floated to the D2S gates; when the LO started, the biases moved for 30 to 40 ns at ss_hot and ff_cold (gate_cd 33 and 43 mV in the first 8 ns). abtrim's RF runs read at 10 to 22 ns, leakage at 5 to 8 ns and the settling bench its targets from 1.8 ns. Fix: the LO starts an eighth of a period in, with lo_i_p and lo_q_n high, so the operating point has a quad switch on each side (the biases then move under 0.1 mV in 5 ns by 14 ns at every corner, scratch runs), and every RF-mode reading waits on the biases themselves (trilevel_tx/bias.py): tap_cs, tap_cd, lift_bias, gate_cd and the driver's bias_out, each averaged over five carrier periods and compared with the same average 5 ns earlier. A bias compared with the DC test must move under 0.1 mV; a level read for A/B under 0.5 mV on tap_cs, lift_bias and bias_out and under 1 and 3 mV on tap_cd and gate_cd, since after a level step gate_cd creeps with a time constant near 9 ns at ss_cold (the CD divider and the replica loop following the supply's IR drop) and reaches the carrier only through the D2S output's DC. Shown against a longer settle: with 36 ns holds in place of 12 the settling bench's A/B moved under 0.001 at tt, ss_cold and ss_hot (0.9630 and 0.9636 at ss_cold). The benches now hold each level 10 to 14 ns (settling 14; leakage 10 at full level, which only scales the leakage ratio and may move five times as much; abtrim 12 a level, and 14 ns plus 1 ns a code after a code change), the sideband window starts at 24 ns (at 20 ns bias_out still moved 0.55 mV in 5 ns in one sample at ss_cold, clean-clone CI of b99786f), and each prints how close the biases came to their limits (bias_drift_of_limit). The clean-clone CI of 51f4c1d cost 112.9 minutes of one core (abtrim 20.7, leakage 6.2, settling at four corners 4.3) and took 17.1 minutes on 8 cores.

**The limiter starts slower from the new operating point.** With the LO's pins at the rails at the operating point, the limiter's input is a static quadrant, its stages sit saturated to one side and their coupling capacitors re-centre once the LO runs: at ss_cold lo_n peaked at only 0.88 of vdd at 6 ns and reached its steady 0.94 by 7 ns, so limiter_output_level, read from 6 ns, missed (clean-clone CI of b99786f). Fix: limiter_tb reads from 8 ns. The RF benches read no earlier than 14 ns.

**RF runs aborted at an envelope edge.** With env and the trim pins as pwl sources, abtrim's one-run RF bench aborted on "timestep too small" at the 26 ns edge at every corner, with the corners on the step cap's grid or 2 ps off it; the same deck at a 4 ps cap, or with that edge at 20 ns, ran. Fix: abtrim's RF sources are tanh steps, as the LO, with no breakpoints.

**Bias benches drove the quad from ideal sources.** d2s_bias and trim_bias_tb held the quad's gates from 10 ohm sources at static levels, and d2s_tb and driver_tb ran the LO as ideal pulses into the quad, none of them through the limiter or the LO domain's package feed. Fix: benches/lo_path.spice feeds the quad from the sequencer's held pins, the LO buffer, the modulator and the limiter on the LO domain's supply through the package, with the LO pins either stopped with lo_i_p and lo_q_n high and a static baseband whose sign picks the quadrant (benches/lo_stopped.spice), or running (benches/lo.spice); trim_bias_tb ramps both supplies. At the four corners d2s_bias reads the same currents and margins to four digits and trim_bias_tb the same bias_startup within 0.01 ns (`signoff sim` before and after); the mismatch samples moved, since the added devices change the draws. d2s_tb now gives only the divider ratios and path gains at the static quadrants, as trim_curve gives A/B against the code; driver_tb gives only the driver's supply current at zero envelope (10.908 mA at tt, and 10.908 with the read 20 ns later), since abtrim and the chain give its gain and full level with their biases checked.

## chain model

**Hard phase steps rang through the whole chain.** With each baseband phase switched in 100 ps and held 1.5 ns, rf_out rang with the driver's gate tank for about 3 ns and even the limiter's output wobbled by 1 to 1.5 degrees, so ψ(φ) put every order from -7 to 8 near -37 dBc against -38 dBc for the transistors' worst. Fix: the phase moves to the next one along the circle on a raised cosine over 0.6 ns, each phase is held 1.8 ns, and ψ is taken at the upmixer's gates over the last two carrier periods; the model's sideband then came within 0.05 to 0.71 dB of the chain's at tt and ss_cold over five samples (scratch runs of the sideband bench).

**Sampled phases scattered at ss_hot.** With 1.8 ns holds the whole run agreed within 0.05 to 0.87 dB in 18 of 20 samples, but at ss_hot samples 2 and 3 the model read order 6 at -35.1 and -41.1 dBc where the chain read -44.8 and -43.3 dBc: the 16 phases scattered by about 2 degrees, because the limiter's output at ss_hot was still moving when the window began. Holds of 3 ns with a four-period window (or 32 phases at 1.8 ns) removed it: 0.03 to 0.20 dB at ss_hot over three samples (sideband bench). The block run now takes 54 ns.

**A layout-only fault cannot reach the model.** One modulator branch drawn at half width (a common-centroid order with one branch listed twice) stopped at extraction, because signoff extract refuses a layout that fails LVS, and the top configuration simulates the extraction. Fix: the planted circuit fault is a wire estimate typed as 80 fF instead of 8 fF on ph_qp in the top cell; the model's sideband reads -20.5 dBc at ss_cold and -25.7 dBc at tt with it (model bench), against -28.

## switch core layout

**Local interconnect spacing at the gate contacts.** The first drawing had 264 li.3 errors in each DRC tool: the source and drain li strips ran to the diffusion edge, 0.144 um on the diagonal from the 0.27 um li pads of the gate contacts. Fix: the strips stop 0.1 um inside the diffusion.

**Branch resistance read low with a 50 ohm baseband source.** Sweeping the source from 0.05 to 0.55 V left the pin 5 mV lower at 100 uA, which gave 278.7 ohm at ss_hot against 283.3 ohm from pm_switch. Fix: the source sweeps 0.055 to 0.555 V, so the pin covers 0.05 to 0.55 V.

**Unequal output coupling in the upmixer.** With the same track order in every set, dummy coupled 42 fF to up_p and 62 fF to up_n. Fix: up_p and up_n swap places between the lower and upper track sets, and lo_p and lo_n swap between the pairs of rows; the couplings are 50.6 and 53.6 fF, and LO to output 6.2 and 5.7 fF.

**A swapped LO route shows as a short.** Both modulator rows' gate stubs reach the shared phase tracks in the same columns, so swapping one branch's phases shorts ph_ip to ph_qn rather than only reordering the switches. LVS reports the short, and the planted fault says so.

**Extraction three times slower in the chain.** Magic extracts the upmixer as 208 fingers and dummies, and the 62 ns chain took about 10 minutes a corner instead of 3. Fix: layout/merge_parallel.py merges fingers on the same nets and of the same size into one instance with m, keeping every capacitor, and the top configuration simulates that netlist.
