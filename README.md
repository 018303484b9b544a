# trilevel_tx

trilevel_tx is a 2.6 GHz three-level envelope delta-sigma transmit stage for an LTE small-cell radio in SKY130.
A passive quadrature modulator with two series switches a branch turns the baseband phase and a 50% quadrature LO
into a phase-modulated carrier at an effective 25% conduction. A limiter restores it to rail-to-rail drive, an NMOS
switch quad multiplies it by the three-level envelope (0, 0.25 and 0.5 V, 522.24 MHz symbols), and a D2S and a
class-AB cascode driver deliver it into the 50 ohm input of an external switching PA. A DC test mode, stepped by a
small sequencer, lets a production tester trim the envelope level ratio A/B without RF equipment.

```
 lo_i_p lo_i_n lo_q_p lo_q_n               bb_i_p bb_i_n bb_q_p bb_q_n
        |                                          |  common mode 0.3 V
   lo_buffer ==== 4 non-overlapping phases ==> phase_modulator (two series switches a branch, drawn)
     ^  test override on the static side           | three-pole MIM filter, DC-coupled
   sequencer <-- test_en, lo_i_p (step)         limiter (five nfet gain stages, self-biased stage, taper)
                                                   | rail-to-rail lo_p lo_n
                               env (50 ohm) ---> upmixer (NMOS quad, 50 ohm dummy, drawn)
 trim[3:0] -> trim_bias (stack replica) ------> d2s (compensated dividers, CS + CD) --> test_tap --> test_out
                                                   |
                                                driver (class-AB cascode, band-pass load) --> rf_out
```

## Results

Figures from the clean-clone `.ci/run` of commit 9a348ad on 2026-12-22 (HOME empty, CI=true, exit 0): 22.2
minutes on 8 cores, whose whole `signoff run` of the three configurations, faults included, cost 151.1 minutes of
one core by `tools/bench_times.py`, which the run prints at its end. The machine's speed varied that day: the run
of b48bc5a, which changed no bench and gave the same figures, took 19.3 minutes and 127.6 minutes of one core, its
sideband bench 53.1 minutes against 68.9 (112.9 minutes for 51f4c1d, in 17.1). It ends SIGNOFF OPEN for trilevel_tx
and the upmixer and SIGNOFF PASS for the phase_modulator. Since 51f4c1d trim_bias starts faster (the lift diode at
the lift's size, the CD tap's source and follower three times wider), so bias_startup is now met; full level moved
by at most 0.04 dB, compression by 0.09 dB, A/B by at most 0.003 and dc_test_agreement by at most 0.004, and the trim rows
more; the bias benches now take the quad's drive from the real LO path (design notes). Rows marked
"extracted core" ran with the drawn phase_modulator, the drawn upmixer or both from their Magic extraction (fingers
merged) and every other block as its schematic; "schematic" rows ran on benches with neither; "model" rows are
figures of the chain model from block runs on the extracted core; "RTL" and "sky130hd flow" rows are the
sequencer's Icarus bench and its stock-flow run. Each cell is the worst over that corner's five fixed-seed mismatch
samples where the row has them. The power row is the chain bench's draw at code 8, averaged from the first symbol
over its seeded 30-symbol stream (mean level 0.275 V, just above the mid level) with the phase rotating at 10 MHz.
The draw rises with the envelope's mean level, so an envelope held at full level draws more than 70 mW at tt at code
8 and fails the power figure in that condition (datasheet, Power). Every RF-mode figure is read once the RF biases
(tap_cs, tap_cd, lift_bias, the D2S's CD gate and the driver's bias_out) move less than stated limits
(trilevel_tx/bias.py), and a bench whose biases still move fails. Benches that never raise test_en hold the
sequencer's pins at its reset levels; the chain bench and the DC test run its logic in co-simulation, and the chain
shows the outputs at those levels (sequencer_static). Rows marked pending stand in `signoff/pending` with their
figures and reasons: env_switch_resistance, trim_span, trim_monotonic, ab_trim_error, trim_code_inside and
d2s_current_mismatch, each after three recorded attempts (design notes).

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| full_level_typical | ≥ -3 | dBm | 1.539 |  |  |  | extracted core | met |
| full_level | ≥ -3 | dBm | 1.539 | -1.146 | -1.564 | 3.839 | extracted core | met |
| power | ≤ 70 | mW | 66.44 |  |  |  | extracted core | met |
| ab_trimmed | ≥ 0.9 ≤ 1.1 |  | 0.986 | 0.9591 | 0.9955 | 0.922 | extracted core | met |
| ab_untrimmed | reported |  | 0.9737 | 0.9474 | 0.974 | 0.922 | extracted core | stretch |
| dc_test_agreement | ≤ 0.05 |  | 0.01752 | 0.01844 | 0.04095 | 0.0167 | extracted core | met |
| sideband | ≤ -28 | dBc | -39.61 | -28.99 | -32.48 | -33.52 | extracted core | met |
| carrier_leakage | ≤ -30 | dBc | -45.21 | -42.33 | -43.64 | -39.44 | extracted core | met |
| settling | ≤ 1.2 | ns |  | 0.868 |  |  | extracted core | met |
| compression | ≥ 3 | dBm |  |  | 3.593 |  | schematic | met |
| compression_stretch | ≥ 6 | dBm |  |  | 3.593 |  | schematic | stretch |
| limiter_stability | ≥ 45 | deg | 83.73 | 111.5 | 82.84 | 91.8 | extracted core | met |
| startup | ≥ 1 |  | 1 | 1 | 1 | 1 | extracted core | met |
| model_agreement | ≤ 2 | dB | 0.8024 | 0.3362 | 1.308 | 0.7061 | extracted core | met |
| evm | ≤ 4 | % | 2.239 | 2.859 | 2.127 | 3.021 | model | stretch |
| logic_bench | ≤ 0 |  | 0 |  |  |  | RTL | met |
| logic_reset | ≤ 0 |  | 0 |  |  |  | RTL | met |
| logic_violations | ≤ 0 |  | 0 |  |  |  | sky130hd flow | met |
| logic_slack_slow | ≥ 0 | ns | 0.8779 |  |  |  | sky130hd flow | met |
| logic_slack_fast | ≥ 0 | ns | 0.2778 |  |  |  | sky130hd flow | met |
| pm_switch_resistance | ≤ 300 | ohm | 138.1 | 236.9 | 283.3 | 75.45 | extracted core | met |
| env_switch_resistance | ≤ 10 | ohm | 9.021 | 13.82 | 17.59 | 5.064 | extracted core | pending |
| lo_gap | ≥ 0 | ps | 5.258 | 19.76 | 13.54 | 1.879 | extracted core | met |
| lo_phase_level | ≥ 0.9 |  | 1.04 | 1.005 | 1.014 | 1.04 | extracted core | met |
| iq_gap_rf | ≥ 0 | ps | 9.101 | 23.76 | 19.68 | 4.241 | extracted core | met |
| iq_gap_test | ≥ 0 | ps | 9.013 | 20.48 | 17.15 | 4.148 | extracted core | met |
| test_bias_shift | ≤ 1 | mV | 0.03115 | 0.03442 | 0.03484 | 0.039 | extracted core | met |
| driver_gain_change | ≤ 0.15 | dB | 0.1162 | 0.0973 | 0.08291 | 0.1412 | extracted core | met |
| d2s_current | ≥ 3.2 ≤ 4.8 | mA | 3.991 | 3.58 | 3.539 | 4.538 | extracted core | met |
| d2s_current_mismatch | ≥ 3.2 ≤ 4.8 | mA | 3.401 | 3.039 | 2.992 | 5.228 | extracted core | pending |
| trim_code_inside | ≥ 1 ≤ 14 |  | 0 | 0 | 0 | 15 | extracted core | pending |
| trim_span | ≥ 0.12 |  | 0.01418 | 0.01582 | 0.02473 | 0.003066 | extracted core | pending |
| trim_step | ≤ 0.012 |  | 0.003844 | 0.005892 | 0.008919 | 0.0005909 | extracted core | met |
| trim_monotonic | ≤ 0 |  | 0 | 0 | 0 | 1 | extracted core | pending |
| ab_trim_error | ≤ 0.05 |  | 0.01405 | 0.04088 | 0.004481 | 0.078 | extracted core | pending |
| dc_step_ratio | ≥ 1.9 ≤ 2.1 |  | 1.963 | 1.939 | 1.952 | 1.931 | extracted core | met |
| d2s_static_margin | ≥ 0.05 | V | 0.1355 | 0.08335 | 0.1077 | 0.1785 | extracted core | met |
| d2s_lift_margin | ≥ 0.05 | V | 0.3553 | 0.1859 | 0.1506 | 0.566 | extracted core | met |
| test_entry | ≤ 0 |  | 0 | 0 | 0 | 0 | extracted core | met |
| limiter_swing | ≥ 0.9 |  | 1.019 | 0.9966 | 0.9664 | 1.021 | extracted core | met |
| limiter_output_level | ≥ 0.9 |  | 1.015 | 0.9409 | 0.9654 | 1.023 | extracted core | met |
| limiter_cycles | ≤ 0 |  | 0 | 0 | 0 | 0 | extracted core | met |
| bias_startup | ≤ 30 | ns | 22.8 | 28.06 | 28.29 | 18.27 | extracted core | met |
| bias_stability | ≥ 45 | deg | 77.74 | 73.1 | 79.64 | 74.02 | extracted core | met |
| bias_reference_loop | ≤ -3 | dB | -4.011 | -4.371 | -3.948 | -4.14 | extracted core | met |
| driver_reference_loop | ≤ -3 | dB | -3.202 | -3.663 | -3.25 | -3.249 | extracted core | met |
| settling_corners | ≤ 1.2 | ns | 0.84 | 0.868 | 0.864 | 0.708 | extracted core | met |
| driver_device_voltage | ≤ 1.98 | V | 1.28 | 1.181 | 1.158 | 1.396 | extracted core | met |
| sequencer_static | ≤ 0 |  | 0 | 0 | 0 | 0 | extracted core | met |
| model_sideband | ≤ -28 | dBc | -40.53 | -40.55 | -47.75 | -34.16 | model | met |

The drawn core's own configurations are `signoff/phase_modulator.toml`, which ends SIGNOFF PASS, and
`signoff/upmixer.toml`, which ends SIGNOFF OPEN: both have zero DRC errors in Magic and KLayout and an LVS match; the
branch resistance reads 283.3 ohm at ss_hot on the extraction (met), and the env-side switch 17.6 ohm against 10,
because the quad is halved to 140 um for the power row (pending list). The planted faults are caught: two LO routes
swapped in one modulator branch, by LVS; two trim bits swapped in the tree, by d2s_current; a wire estimate on one
phase typed ten times too large, by the model's own sideband row; the driver's gate-feed resistor drawn at a tenth
of its width, by settling; and two Gray steps of the sequencer in the wrong order, by sequencer_tb.

![Three-level output at tt](doc/chain_output.png)

The chain bench at tt in the clean-clone run of commit 68c3a31: the env source's seeded three-level stream and the
carrier at rf_out with its demodulated amplitude.

## Use

The main job runs the whole chain at the typical corner on its embedded seeded three-level stream, prints its
figures and writes `build/chain_output.png`:

    make chain

After `make test`, `make figures` redraws the README's and the datasheet's curves in doc/ from that whole run (the
chain at tt, the output spectrum at tt, the compression curve at ss_hot, the model's phase error and envelope step
at tt), runs A/B at every trim code in both modes at tt, which CI does not run, and draws the switch core's picture
with KLayout's Python module ($PYTHON_EXE).

The tests run the measurement unit tests, then `signoff run` whole on each configuration in signoff/: the drawn
phase_modulator and upmixer (kind analog: DRC, LVS and one row each on the extraction), then trilevel_tx:

    make test

Both commands first run tools/setup.sh, which installs what the machine lacks and may install (python3-venv, make)
and builds build/venv with numpy, pytest, matplotlib and gdstk. The project needs `signoff`, the sign-off command
installed on the machine (`signoff help`), and ngspice, Icarus Verilog, Magic, netgen, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. `signoff run` ends with one verdict
line, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` it ends `SIGNOFF OPEN`. The
crossings of the specification's ranges that the locked corners leave out run outside CI with `make crossings`.

## Layout of the project

| Folder | Content |
|---|---|
| cells | one hand-written subcircuit a block, the top cell trilevel_tx, and the sequencer's pins with its two views for simulation: the logic in co-simulation, and held at its reset levels for benches that never raise test_en |
| rtl | the test sequencer in SystemVerilog |
| flow | the sequencer's configuration and constraints for the stock OpenROAD flow on sky130hd |
| layout | the gdstk script that draws the switch core, its picture, and the finger merge of its extraction |
| benches | ngspice decks of the signoff benches, block benches in benches/blocks, the sequencer's Icarus bench and the crossings configuration |
| trilevel_tx | the measurements (phasors, A/B, DC test, spectrum, settling, compression, power, device voltage), the trim search, the command benches, the chain model and its 64-QAM test signal, and the sequencer's bench and flow scripts |
| tests | unit tests of the measurements and the model, the model's parameter cases in tests/cases, and the planted faults in tests/faults |
| tools | set-up, bench times and gm/ID tables from the kit's models |
| doc | datasheet, design review, design notes |
| signoff | the configurations, the locked limits and the pending list |
