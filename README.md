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

Figures from the clean-clone `.ci/run` of commit c750aa8 on 2026-12-21 (HOME empty, 48.4 minutes on 8 cores, exit 0,
SIGNOFF OPEN for trilevel_tx and SIGNOFF PASS for the two drawn cells). Rows marked "extracted core" ran with the
drawn phase_modulator and upmixer from their Magic extraction (fingers merged) and every other block as its
schematic; rows marked "schematic" ran on benches without the core; "model" rows are figures of the chain model from
block runs on the extracted core; "RTL" and "sky130hd flow" rows are the sequencer's Icarus bench and its stock-flow
run. Each cell is the worst over that corner's five fixed-seed mismatch samples where the row has them. Rows marked
pending stand in `signoff/pending` with their figures and reasons: power, dc_test_agreement, settling, startup at
ss_cold, test_bias_shift, trim_code_inside, limiter_output_level and bias_startup (design notes). The commit after
it, e1dabf8, whose own clean-clone run gave the same table, changed only documents, plots and a bench that CI does
not run.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| full_level_typical | ≥ -3 | dBm | 1.746 |  |  |  | extracted core | met |
| full_level | ≥ -3 | dBm | 1.746 | -0.6187 | -1.878 | 4.108 | extracted core | met |
| power | ≤ 70 | mW | 77.96 |  |  |  | extracted core | pending |
| ab_trimmed | ≥ 0.9 ≤ 1.1 |  | 1.04 | 0.9235 | 1.046 | 0.9466 | extracted core | met |
| ab_untrimmed | reported |  | 1.014 | 0.902 | 1.003 | 0.9485 | extracted core | stretch |
| dc_test_agreement | ≤ 0.05 |  | 0.05918 | 0.01627 | 0.1166 | 0.007202 | extracted core | pending |
| sideband | ≤ -28 | dBc | -38.07 | -28.9 | -32.32 | -32.81 | extracted core | met |
| carrier_leakage | ≤ -30 | dBc | -44.01 | -36 | -41.05 | -37.91 | extracted core | met |
| settling | ≤ 1.2 | ns |  | 1.915 |  |  | extracted core | pending |
| compression | ≥ 3 | dBm |  |  | 4.755 |  | extracted core | met |
| compression_stretch | ≥ 6 | dBm |  |  | 4.755 |  | extracted core | stretch |
| limiter_stability | ≥ 45 | deg | 85.11 | 111.5 | 83.32 | 92.02 | extracted core | met |
| startup | ≥ 1 |  | 1 | 0 | 1 | 1 | extracted core | pending |
| model_agreement | ≤ 2 | dB | 0.2214 | 0.4406 | 0.5982 | 0.6216 | extracted core | met |
| evm | ≤ 4 | % | 2.162 | 2.8 | 2.091 | 3.161 | model | stretch |
| logic_bench | ≤ 0 |  | 0 |  |  |  | RTL | met |
| logic_reset | ≤ 0 |  | 0 |  |  |  | RTL | met |
| logic_violations | ≤ 0 |  | 0 |  |  |  | sky130hd flow | met |
| logic_slack_slow | ≥ 0 | ns | 0.8779 |  |  |  | sky130hd flow | met |
| logic_slack_fast | ≥ 0 | ns | 0.2778 |  |  |  | sky130hd flow | met |
| pm_switch_resistance | ≤ 300 | ohm | 138.1 | 236.9 | 283.3 | 75.45 | extracted core | met |
| env_switch_resistance | ≤ 10 | ohm | 4.866 | 7.522 | 9.571 | 2.727 | extracted core | met |
| lo_gap | ≥ 0 | ps | 5.224 | 19.76 | 13.53 | 1.88 | schematic | met |
| lo_phase_level | ≥ 0.9 |  | 1.04 | 1.005 | 1.014 | 1.04 | schematic | met |
| iq_gap_rf | ≥ 0 | ps | 9.139 | 23.67 | 19.15 | 4.263 | extracted core | met |
| iq_gap_test | ≥ 0 | ps | 8.995 | 20.22 | 16.74 | 4.1 | extracted core | met |
| test_bias_shift | ≤ 1 | mV | 4.007 | 0.9518 | 7.478 | 3.394 | extracted core | pending |
| driver_gain_change | ≤ 0.15 | dB | 0.01868 | 0.07712 | 0.02105 | 0.09273 | extracted core | met |
| d2s_current | ≥ 3.2 ≤ 4.8 | mA | 4.04 | 3.875 | 3.82 | 4.211 | schematic | met |
| trim_code_inside | ≥ 1 ≤ 14 |  | 0 | 0 | 0 | 15 | extracted core | pending |
| dc_step_ratio | ≥ 1.9 ≤ 2.1 |  | 1.971 | 1.915 | 1.919 | 1.948 | extracted core | met |
| d2s_lift_headroom | ≥ 0.2 | V | 0.599 | 0.4874 | 0.381 | 0.8212 | schematic | met |
| test_entry | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic | met |
| limiter_swing | ≥ 0.9 |  | 1.021 | 0.9937 | 0.9676 | 1.021 | extracted core | met |
| limiter_output_level | ≥ 0.9 |  | 0.9762 | 0.7783 | 0.8568 | 1.011 | extracted core | pending |
| limiter_cycles | ≤ 0 |  | 0 | 0 | 0 | 0 | extracted core | met |
| bias_startup | ≤ 30 | ns | 24.11 | 47.96 | 28.77 | 19.58 | schematic | pending |
| bias_stability | ≥ 45 | deg | 80.39 | 72.86 | 81.36 | 78.83 | schematic | met |
| bias_reference_loop | ≤ -3 | dB | -3.993 | -4.341 | -3.937 | -4.107 | schematic | met |
| driver_reference_loop | ≤ -3 | dB | -3.205 | -3.666 | -3.257 | -3.252 | schematic | met |
| driver_device_voltage | ≤ 1.98 | V | 1.356 | 1.274 | 1.217 | 1.47 | extracted core | met |
| model_sideband | ≤ -28 | dBc | -38.41 | -38.76 | -44.47 | -33.51 | model | met |

The drawn core's own configurations, `signoff/phase_modulator.toml` and `signoff/upmixer.toml`, end SIGNOFF PASS:
zero DRC errors in Magic and KLayout, an LVS match, and the branch resistance (283.3 ohm) and env-side switch
resistance (9.57 ohm) at ss_hot on the extraction. The planted faults are caught: two LO routes swapped in one
modulator branch, by LVS; two trim bits swapped in the tree, by d2s_current; a wire estimate on one phase typed ten
times too large, by the model's own sideband row; and two Gray steps of the sequencer in the wrong order, by
sequencer_tb.

![Three-level output at tt](doc/chain_output.png)

The chain bench at tt in the clean-clone run of commit c750aa8: the env source's seeded three-level stream and the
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
| cells | one hand-written subcircuit a block, and the top cell trilevel_tx |
| rtl | the test sequencer in SystemVerilog |
| flow | the sequencer's configuration and constraints for the stock OpenROAD flow on sky130hd |
| layout | the gdstk script that draws the switch core, its picture, and the finger merge of its extraction |
| benches | ngspice decks of the signoff benches, block benches in benches/blocks, the sequencer's Icarus bench and the crossings configuration |
| trilevel_tx | the measurements (phasors, A/B, DC test, spectrum, settling, compression, power, device voltage), the trim search, the command benches, the chain model and its 64-QAM test signal, and the sequencer's bench and flow scripts |
| tests | unit tests of the measurements and the model, the model's parameter cases in tests/cases, and the planted faults in tests/faults |
| tools | set-up, bench times and gm/ID tables from the kit's models |
| doc | datasheet, design review, design notes |
| signoff | the configurations, the locked limits and the pending list |
