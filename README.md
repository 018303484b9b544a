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

Figures from the clean-clone `.ci/run` of commit 2fcaf07 on 2026-12-21 (HOME empty, CI=true, exit 0): 20.7 minutes
on 8 idle cores and 56.4 minutes pinned to 2 cores (`taskset -c 0,1`), with identical figures. Its `signoff run` of
the three configurations, faults included, cost 139.3 minutes of one core on 8 cores and 114.5 on 2, by
`tools/bench_times.py`, which the run prints at its end. It ends SIGNOFF OPEN for trilevel_tx and the upmixer and
SIGNOFF PASS for the phase_modulator. Rows marked "extracted core" ran with the drawn phase_modulator and upmixer
from their Magic extraction (fingers merged) and every other block as its schematic; rows marked "schematic" ran on
benches without the core; "model" rows are figures of the chain model from block runs on the extracted core; "RTL"
and "sky130hd flow" rows are the sequencer's Icarus bench and its stock-flow run. Each cell is the worst over that
corner's five fixed-seed mismatch samples where the row has them. Benches that never raise test_en hold the
sequencer's pins at its reset levels; the chain bench and the DC test run its logic in co-simulation, and the chain
shows the outputs at those levels (sequencer_static). Rows marked pending stand in `signoff/pending` with their
figures and reasons: dc_test_agreement, settling, env_switch_resistance, test_bias_shift, trim_code_inside and
bias_startup (design notes). The rows that moved by more than a tenth of their margin since the run of 722b92a
(abtrim's RF figures, model_agreement, carrier_leakage at ss_hot and limiter_output_level at ss_cold) moved with
the LO's edge shape or the sequencer's start state, as the design notes show. The commit after it changed only
documents, plots and the wording of the pending list.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| full_level_typical | ≥ -3 | dBm | 1.189 |  |  |  | extracted core | met |
| full_level | ≥ -3 | dBm | 1.189 | -1.337 | -1.521 | 2.889 | extracted core | met |
| power | ≤ 70 | mW | 64.86 |  |  |  | extracted core | met |
| ab_trimmed | ≥ 0.9 ≤ 1.1 |  | 1.007 | 0.9641 | 1.006 | 0.9459 | extracted core | met |
| ab_untrimmed | reported |  | 0.9838 | 0.9416 | 0.9635 | 0.9478 | extracted core | stretch |
| dc_test_agreement | ≤ 0.05 |  | 0.02722 | 0.02845 | 0.07658 | 0.008292 | extracted core | pending |
| sideband | ≤ -28 | dBc | -39.2 | -29.05 | -32.44 | -33.22 | extracted core | met |
| carrier_leakage | ≤ -30 | dBc | -45.13 | -40.92 | -43.09 | -39.44 | extracted core | met |
| settling | ≤ 1.2 | ns |  | 1.7 |  |  | extracted core | pending |
| compression | ≥ 3 | dBm |  |  | 3.812 |  | extracted core | met |
| compression_stretch | ≥ 6 | dBm |  |  | 3.812 |  | extracted core | stretch |
| limiter_stability | ≥ 45 | deg | 83.73 | 111.5 | 82.84 | 91.8 | extracted core | met |
| startup | ≥ 1 |  | 1 | 1 | 1 | 1 | extracted core | met |
| model_agreement | ≤ 2 | dB | 0.4692 | 0.9315 | 0.9834 | 1.412 | extracted core | met |
| evm | ≤ 4 | % | 2.078 | 2.731 | 2.163 | 2.907 | model | stretch |
| logic_bench | ≤ 0 |  | 0 |  |  |  | RTL | met |
| logic_reset | ≤ 0 |  | 0 |  |  |  | RTL | met |
| logic_violations | ≤ 0 |  | 0 |  |  |  | sky130hd flow | met |
| logic_slack_slow | ≥ 0 | ns | 0.8779 |  |  |  | sky130hd flow | met |
| logic_slack_fast | ≥ 0 | ns | 0.2778 |  |  |  | sky130hd flow | met |
| pm_switch_resistance | ≤ 300 | ohm | 138.1 | 236.9 | 283.3 | 75.45 | extracted core | met |
| env_switch_resistance | ≤ 10 | ohm | 9.021 | 13.82 | 17.59 | 5.064 | extracted core | pending |
| lo_gap | ≥ 0 | ps | 5.258 | 19.76 | 13.54 | 1.879 | schematic | met |
| lo_phase_level | ≥ 0.9 |  | 1.04 | 1.005 | 1.014 | 1.04 | schematic | met |
| iq_gap_rf | ≥ 0 | ps | 9.047 | 23.79 | 19.5 | 4.259 | extracted core | met |
| iq_gap_test | ≥ 0 | ps | 9.067 | 20.52 | 16.97 | 4.121 | extracted core | met |
| test_bias_shift | ≤ 1 | mV | 0.06474 | 0.6364 | 6.7 | 3.011 | extracted core | pending |
| driver_gain_change | ≤ 0.15 | dB | 0.102 | 0.02529 | 0.09018 | 0.05946 | extracted core | met |
| d2s_current | ≥ 3.2 ≤ 4.8 | mA | 4.047 | 3.881 | 3.828 | 4.218 | schematic | met |
| trim_code_inside | ≥ 1 ≤ 14 |  | 0 | 0 | 0 | 15 | extracted core | pending |
| dc_step_ratio | ≥ 1.9 ≤ 2.1 |  | 1.971 | 1.916 | 1.92 | 1.948 | extracted core | met |
| d2s_lift_headroom | ≥ 0.2 | V | 0.6004 | 0.4881 | 0.3821 | 0.8228 | schematic | met |
| test_entry | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic | met |
| limiter_swing | ≥ 0.9 |  | 1.019 | 0.9972 | 0.9667 | 1.021 | extracted core | met |
| limiter_output_level | ≥ 0.9 |  | 1.015 | 0.9276 | 0.9635 | 1.023 | extracted core | met |
| limiter_cycles | ≤ 0 |  | 0 | 0 | 0 | 0 | extracted core | met |
| bias_startup | ≤ 30 | ns | 24.05 | 47.91 | 28.73 | 19.51 | schematic | pending |
| bias_stability | ≥ 45 | deg | 80.39 | 72.86 | 81.35 | 78.83 | schematic | met |
| bias_reference_loop | ≤ -3 | dB | -3.996 | -4.348 | -3.938 | -4.112 | schematic | met |
| driver_reference_loop | ≤ -3 | dB | -3.201 | -3.662 | -3.249 | -3.249 | schematic | met |
| driver_device_voltage | ≤ 1.98 | V | 1.293 | 1.209 | 1.193 | 1.363 | extracted core | met |
| sequencer_static | ≤ 0 |  | 0 | 0 | 0 | 0 | extracted core | met |
| model_sideband | ≤ -28 | dBc | -39.26 | -40.08 | -47.09 | -34.3 | model | met |

The drawn core's own configurations are `signoff/phase_modulator.toml`, which ends SIGNOFF PASS, and
`signoff/upmixer.toml`, which ends SIGNOFF OPEN: both have zero DRC errors in Magic and KLayout and an LVS match; the
branch resistance reads 283.3 ohm at ss_hot on the extraction (met), and the env-side switch 17.6 ohm against 10,
because the quad is halved to 140 um for the power row (pending list). The planted faults are caught: two LO routes
swapped in one modulator branch, by LVS; two trim bits swapped in the tree, by d2s_current; a wire estimate on one
phase typed ten times too large, by the model's own sideband row; and two Gray steps of the sequencer in the wrong
order, by sequencer_tb.

![Three-level output at tt](doc/chain_output.png)

The chain bench at tt in the clean-clone run of commit 2fcaf07: the env source's seeded three-level stream and the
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
