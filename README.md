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

Figures from one whole `signoff run signoff/trilevel_tx.toml` of commit ed77f52 on 2026-12-20, on the schematic netlists with estimated wire loads (no layout yet). The `.ci/run` of commit f729d2e, the same circuits in a clean clone, gave the same values to the last digit and ended SIGNOFF OPEN. Each cell is the worst over that corner's five fixed-seed mismatch samples where the row has them. Rows marked pending stand in `signoff/pending` with their reasons. The slow corners fail because the LO buffer's phases reach only about 1.4 V at 35% duty there, so the limiter receives about 12 mV and does not limit (Design notes, lo_buffer and limiter).

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| full_level_typical | ≥ -3 | dBm | 1.37 |  |  |  | met |
| full_level | ≥ -3 | dBm | 1.37 | -17.25 | -8.936 | 3.595 | pending |
| power | ≤ 70 | mW | 69.28 |  |  |  | met |
| ab_trimmed | ≥ 0.9 ≤ 1.1 |  | 1.017 | 5.812 | 0.7843 | 0.9473 | pending |
| ab_untrimmed | reported |  | 0.998 | 5.619 | 0.768 | 0.9418 | stretch |
| dc_test_agreement | ≤ 0.05 |  | 0.03578 | 4.848 | 0.1772 | 0.02343 | pending |
| sideband | ≤ -28 | dBc | -31.4 | 5.19 | -0.3356 | -32.9 | pending |
| carrier_leakage | ≤ -30 | dBc | -57.69 | -2.402 | -16.45 | -41.21 | pending |
| settling | ≤ 1.2 | ns |  | 1.915 |  |  | pending |
| compression | ≥ 3 | dBm |  |  | 3.033 |  | met |
| compression_stretch | ≥ 6 | dBm |  |  | 3.033 |  | stretch |
| limiter_stability | ≥ 45 | deg | 79.19 | 108.4 | 74.77 | 86.93 | met |
| startup | ≥ 1 |  | 1 | 0 | 0 | 1 | pending |
| model_agreement | ≤ 2 | dB | | | | | pending, not built |
| evm | ≤ 4 | % | | | | | pending, not built |
| logic_bench | ≤ 0 |  | | | | | pending, not built |
| logic_reset | ≤ 0 |  | | | | | pending, not built |
| logic_violations | ≤ 0 |  | | | | | pending, not built |
| logic_slack_slow | ≥ 0 | ns | | | | | pending, not built |
| logic_slack_fast | ≥ 0 | ns | | | | | pending, not built |
| pm_switch_resistance | ≤ 300 | ohm | 138.1 | 236.9 | 283.3 | 75.45 | met |
| env_switch_resistance | ≤ 10 | ohm | 4.866 | 7.522 | 9.571 | 2.727 | met |
| iq_gap_rf | ≥ 0 | ps | 7.72 | 43.94 | 40.49 | 4.629 | met |
| iq_gap_test | ≥ 0 | ps | 5.086 | 19.46 | 13.09 | 4.199 | met |
| test_bias_shift | ≤ 1 | mV | 21.55 | 0.7977 | 47.09 | 7.911 | pending |
| driver_gain_change | ≤ 0.15 | dB | 0.05224 | 4.136 | 2.662 | 0.09738 | pending |
| d2s_current | ≥ 3.2 ≤ 4.8 | mA | 3.453 | 2.111 | 1.89 | 6.63 | pending |
| trim_code_inside | ≥ 1 ≤ 14 |  | 1 | 0 | 0 | 15 | pending |
| dc_step_ratio | ≥ 1.9 ≤ 2.1 |  | 1.967 | 1.928 | 1.919 | 1.953 | met |
| d2s_lift_headroom | ≥ 0.2 | V | 0.5848 | 0.4547 | 0.5649 | 0.6152 | met |
| test_entry | ≤ 0 |  | 0 | 0 | 0 | 0 | met |

The rows d2s_lift_headroom and test_entry, which keep cases S2 and S4 of the design review, were added after that run; their figures are from the `.ci/run` of the commit that added them.

The stability bench now feeds the limiter through the package's 1 nH with the LO domain's decoupling; its row above comes from `signoff sim signoff/trilevel_tx.toml stability` at the four corners on the commit that made that change; the worst loop, at ss_hot, moved from 74.3 to 74.8 degrees.

![Three-level output at tt](doc/chain_output.png)

The chain bench at tt: the env source's seeded three-level stream and the carrier at rf_out with its demodulated amplitude.

## Use

The main job runs the whole chain at the typical corner on its embedded seeded three-level stream, prints its
figures and writes `build/chain_output.png` (`make figures` copies it into doc/):

    make chain

The tests run the measurement unit tests, then `signoff run` whole on each configuration in signoff/: the drawn
phase_modulator and upmixer (kind analog: DRC, LVS and one row each on the extraction), then trilevel_tx:

    make test

Both commands first run tools/setup.sh, which installs what the machine lacks and may install (python3-venv, make)
and builds build/venv with numpy, pytest, matplotlib and gdstk. The project needs `signoff`, the sign-off command
installed on the machine (`signoff help`), and ngspice, Icarus Verilog, Magic, netgen, KLayout and the sky130A kit
under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. While rows stand
in `signoff/pending` it ends `SIGNOFF OPEN`. The crossings of the specification's ranges that the locked corners
leave out run outside CI with `make crossings`.

## Layout of the project

| Folder | Content |
|---|---|
| cells | one hand-written subcircuit a block, and the top cell trilevel_tx |
| rtl | the test sequencer in SystemVerilog |
| layout | the gdstk script that draws the switch core, its picture, and the finger merge of its extraction |
| benches | ngspice decks of the signoff benches, block benches in benches/blocks, and the crossings configuration |
| trilevel_tx | the measurements (phasors, A/B, DC test, spectrum, settling, compression, power, device voltage) and the trim search |
| tests | unit tests of the measurements, and the planted faults in tests/faults |
| tools | set-up, bench times and gm/ID tables from the kit's models |
| doc | datasheet, design review, design notes |
| signoff | the configurations, the locked limits and the pending list |
