# trilevel_tx datasheet

## Design

trilevel_tx combines a quadrature phase-modulated carrier at 2.6 GHz with a three-level envelope stream clocked at
522.24 MHz and drives an external switching PA at -3 dBm full level or more into 50 ohm. Its main figure is the
envelope level ratio A/B = |P(full) - P(mid)| / |P(mid) - P(zero)|, where P is the output carrier phasor at each
envelope level, held within 1 ± 0.1 after trim.

The phase modulator is a double-balanced passive mixer whose eight branches each hold two series nfet_01v8
switches, one on an I phase and one on a Q phase, so a branch conducts for one quadrant from 50% LOs. In every
branch the phase that rises first sits on the baseband side, so every branch samples alike. A three-pole MIM ladder
filters the four-quadrant staircase before the limiter, whose zero crossings then follow the baseband phase rather
than the quadrant edges. The limiter is DC-coupled so that the DC test passes static quadrants through it. An NMOS
quad multiplies the rail-to-rail carrier by the envelope, with a 50 ohm dummy on its other input. A D2S of a
common-source and a common-drain nfet, fed through compensated 1/3 dividers, turns the quad's differential output
into one node that drives a class-AB cascode driver with a band-pass load. trim_bias sets the D2S bias from a
sixteen-tap string hung on a replica of the common-source device.

| Block | Content | Supply |
|---|---|---|
| lo_buffer | four identical chains: transmission-gate input mux with run, select and force on the static side, one interlock NAND2 cross-coupled with the pair's partner, five-inverter taper | vdd |
| phase_modulator | eight two-switch branches, three-pole MIM ladder filter; drawn, common-centroid | passive |
| limiter | level-shifting input network, five resistor-loaded nfet stages with cross resistors, a self-biased CMOS stage, taper with a cross-coupled pair | vdd |
| upmixer | four nfet_01v8 switches of 260 um, 50 ohm res_high_po dummy; drawn, common-centroid | passive |
| d2s | compensated R-C dividers, CS and CD nfets stacked at one node, pfet lift of the CD gate | vdda |
| trim_bias | string of 16 taps hung on a 1/60 replica of the whole CS-CD stack, referenced to constant gm less a Vgs/R share, nfet tree | vdda |
| driver | constant-gm reference with an output leg of its own and a timed start-up boost, shunt-tuned gate, class-AB CS with cascode, band-pass load | vdda |
| test_tap | transmission gate from the D2S output to test_out, present in both modes | vdda |
| sequencer | SystemVerilog, clock-gated step counter, sky130_fd_sc_hd | vdd |

The LO buffer's interlock NAND pulls its x node low only while the partner's x is high, so the high states of a
complementary pair of phases exclude each other in RF mode, in test mode and when the tester stops the LO with both
pins of a pair high. The NAND drives only its partner and a 1 um inverter, which keeps its own delay, and so the gap,
short: 18 to 25 ps at ss_cold and 2 to 5 ps at ff_cold with the LO's duty 1% off 50%.

The switch core (phase_modulator and upmixer) is drawn by layout/switch_core.py and checked by Magic, netgen and
KLayout. The whole chain simulates its Magic extraction, with each device's fingers merged into one instance by
layout/merge_parallel.py.

![Switch core layout: phase_modulator left, upmixer right](switch_core.png)

## Pins

| Pin | Direction | Signal |
|---|---|---|
| vdd, vss | supply | LO domain, 1.62 to 1.98 V |
| vdda, vssa | supply | RF domain, 1.62 to 1.98 V |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | input | 2.6 GHz squares, 50% duty, 0 to vdd; lo_q lags lo_i by 90 degrees |
| bb_i_p, bb_i_n, bb_q_p, bb_q_n | input | cos φ and sin φ, 0.5 V peak differential about 0.3 V |
| env | input | 0, 0.25 or 0.5 V from 50 ohm, 522.24 MHz symbols |
| rf_out | output | into 50 ohm with 0.2 pF of pad |
| trim3 to trim0 | input | static CMOS levels of vdda; code 8 is untrimmed |
| test_en | input | high selects the DC test mode |
| test_out | output | D2S output for a high-impedance meter in test mode |

## Normal operation

With test_en low the sequencer is held in reset, its outputs leave the LO path open, and no register toggles. The
four LO phases reach the modulator through the non-overlap stage, so the members of a complementary pair never
conduct together. The output carrier follows the baseband phase φ, at LO + f for a phase rotating at f.

## DC test mode

The tester sets φ = 45 degrees so that every quadrant is non-zero, stops the LO, and raises test_en. Each rising
edge of lo_i_p then takes one step of the sequencer. The clock gate opens only after test_en is high and lo_i_p has
been seen low, so a LO stopped high gives no step of its own.

| Step | run | force_n | sel (ip in qp qn) | State |
|---|---|---|---|---|
| 0 | 1 | 1 | 0000 | RF mode, held while test_en is low |
| 1 | 1 | 0 | 0000 | phases forced low |
| 2 | 0 | 0 | 1001 | LO path stopped under the force |
| 3 | 0 | 1 | 1001 | quadrant 0 (+I) |
| 4, 5 | 0 | 1 | 1000, 1010 | quadrant 1 (-Q) |
| 6, 7 | 0 | 1 | 0010, 0110 | quadrant 2 (-I) |
| 8, 9 | 0 | 1 | 0100, 0101 | quadrant 3 (+Q) |
| 10 | 0 | 0 | 0101 | phases forced low |
| 11 | 1 | 0 | 0000 | LO path restarted under the force |
| 12 | 1 | 1 | 0000 | RF mode, held until test_en falls |

force_n changes on the falling edge of lo_i_p that follows its step, and run and sel on the rising edge. The tester
procedure is:

1. Stop the LO, set φ = 45 degrees and raise test_en.
2. Pulse lo_i_p three times to reach quadrant 0.
3. At each trim code, read test_out at env = 0, 0.25 and 0.5 V.
4. Pulse lo_i_p four times to reach quadrant 2 and read the same points.
5. Form D(e) = V(test_out, quadrant 0, e) - V(test_out, quadrant 2, e) and A/B_dc = (D(0.5) - D(0.25)) / (D(0.25) - D(0)) for each code, and keep the code whose A/B_dc lies nearest 1.
6. Pulse lo_i_p five times to return to RF mode, then lower test_en.

## Results

Figures from the whole `signoff run` of 2026-12-20 (commit ed77f52, and the same to the last digit in the clean-clone `.ci/run` of commit f729d2e, which ended SIGNOFF OPEN), on the schematic netlists with estimated wire loads; the worst over five fixed-seed mismatch samples where a row has them. The slow corners fail: at ss_cold and ss_hot the LO buffer's phases reach about 1.4 V at 35% duty, the modulator gives the limiter about 12 mV, and the limiter does not limit, so every figure there that rests on the carrier is invalid.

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

## Run time

The whole `signoff run` of 2026-12-20 (commit ed77f52) took 33.5 minutes on 8 cores and 217 minutes of one core
(the whole `.ci/run` of commit f729d2e, 41 minutes),
counted bench by bench from its run folders by `python3 tools/bench_times.py build/signoff/trilevel_tx/spec`:

| Bench | Runs | Minutes of one core |
|---|---|---|
| sideband | 20 | 119.9 |
| startup | 4 | 37.9 |
| abtrim | 4 | 26.1 |
| leakage | 20 | 17.7 |
| chain | 4 | 12.3 |
| settling | 1 | 1.7 |
| compression | 1 | 1.3 |
| stability, trim_bias_tb, pm_switch | 12 | 0.3 |
| all | 66 | 217.2 |

The sideband bench's twenty 120 ns runs take more than half, and the startup bench's 250 ns runs are long because
the driver's constant-gm reference needs 100 to 200 ns to reach its current.
