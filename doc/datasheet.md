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
into one node that drives a class-AB cascode driver with a band-pass load. A pfet current lifts the CD gate above
2/3 of vdda, and holds its current at the DC test's static points, where the CD gate climbs e/3. The driver's gate is
fed through a 46 ohm res_high_po and a 3 pF MIM and tuned to the carrier by a shunt coil, so the series resistor sets
the gate tank's loaded Q near 1.3 and each envelope step settles without ringing. trim_bias sets the D2S bias from a
sixteen-tap string hung on a replica of the common-source device. Its biases and the D2S gates settle within
30 ns of a supply ramp (bias_startup), of which the D2S dividers' time constant of about 5 ns takes most.

| Block | Content | Supply |
|---|---|---|
| lo_buffer | four identical chains: transmission-gate input mux with run, select and force on the static side, one interlock NAND2 cross-coupled with the pair's partner, five-inverter taper | vdd |
| phase_modulator | eight two-switch branches, three-pole MIM ladder filter; drawn, common-centroid | passive |
| limiter | level-shifting input network, five resistor-loaded nfet stages with cross resistors, a self-biased CMOS stage, taper with a cross-coupled pair | vdd |
| upmixer | four nfet_01v8 switches of 140 um, 50 ohm res_high_po dummy; drawn, common-centroid | passive |
| d2s | compensated R-C dividers, CS and CD nfets stacked at one node, 520/1 pfet lift of the CD gate | vdda |
| trim_bias | string of 16 taps hung on a 1/60 replica of the whole CS-CD stack, referenced to constant gm less a Vgs/R share, nfet tree; the lift's bias on a node of its own | vdda |
| driver | constant-gm reference with an output leg of its own and a timed start-up boost, gate fed through 46 ohm and 3 pF and shunt-tuned to the carrier, class-AB CS with cascode, band-pass load | vdda |
| test_tap | transmission gate from the D2S output to test_out, present in both modes | vdda |
| sequencer | SystemVerilog, clock-gated step counter, sky130_fd_sc_hd | vdd |

The LO buffer's interlock NAND pulls its x node low only while the partner's x is high, so the high states of a
complementary pair of phases exclude each other in RF mode and in test mode. When the LO is stopped with both pins
of a pair high this fails: releasing the force leaves the interlock undecided, and the case stands in the pending
list (lo_symmetric_release). The NAND drives only its partner and a 1 um inverter, which keeps its own delay, and so
the gap, short: 20 to 27 ps at ss_cold and 1.9 to 5 ps at ff_cold over five mismatch samples with the LO's duty 1%
off 50% (row lo_gap).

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

Each envelope step settles to within 10% at rf_out in 0.71 to 0.87 ns over the four corners (settling bench). The
driver's gate tank is centred on the carrier at a loaded Q near 1.3, so it adds a single real pole ahead of the
output network (Q 2.5). The budget below gives each stage's phasor error as a fraction of the step 1.2 ns after each
of the bench's six steps at ss_cold (a scratch copy of the settling bench that saves each stage's node, before the
bench waited on its biases):

| Node | 0.5 to 0.25 | 0.25 to 0 | 0 to 0.5 | 0.5 to 0 | 0 to 0.25 | 0.25 to 0.5 |
|---|---|---|---|---|---|---|
| up_p | 0.018 | 0.259 | 0.002 | 0.130 | 0.017 | 0.002 |
| up_n | 0.015 | 0.209 | 0.004 | 0.106 | 0.011 | 0.007 |
| d2s_out | 0.004 | 0.033 | 0.004 | 0.018 | 0.003 | 0.009 |
| driver gate | 0.005 | 0.026 | 0.003 | 0.014 | 0.003 | 0.006 |
| rf_out | 0.040 | 0.038 | 0.013 | 0.022 | 0.006 | 0.009 |

On a step to zero each quad output carries only the LO feedthrough, so a small absolute error is a large fraction;
the D2S output, which sums both sides, stays under 0.033. A level step also moves the envelope's common mode on both
quad outputs, and the D2S's CD gate follows it with a tail near 9 ns at ss_cold that reaches the carrier only
through the D2S output's DC: the benches read each level once the RF biases move less than their stated limits
(trilevel_tx/bias.py), and with 36 ns holds in place of 12 the settling bench's A/B moved under 0.001.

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

force_n changes on the falling edge of lo_i_p that follows its step, and run and sel on the rising edge. The steps
may come at most every 8 ns, with lo_i_p high for at least 4 ns, which is the clock that the sequencer's timing is
closed at (Sequencer logic, below). The tester procedure is:

1. Stop the LO so that no pair has both pins high, with each pair's pins at opposite levels or both low, set
   φ = 45 degrees and raise test_en. The project's DC test stops the LO with lo_i_p and lo_q_n high and lo_i_n and
   lo_q_p low, and holds lo_i_p low between its pulses.
2. Pulse lo_i_p three times to reach quadrant 0.
3. At each trim code, read test_out at env = 0, 0.25 and 0.5 V, each at least 12 ns after the level is applied. The
   D2S's CS divider settles with a pole near 4 ns, and a reading taken 4 ns after the step reads A/B_dc about 0.017
   low at ss_hot. The 12 ns holds only for a meter of negligible capacitance, as the project's DC test loads test_out
   with 10 Mohm alone. test_out is the D2S output through the tap's transmission gate, whose on-resistance charges
   the meter's capacitance, so with a meter that has capacitance read test_out only once it has settled, several
   time constants of that on-resistance with the meter's capacitance after the level. Readings taken 12 ns after a
   level with a 10 pF meter fail the agreement of the DC test's A/B with RF A/B.
4. Pulse lo_i_p four times to reach quadrant 2 and read the same points.
5. Form D(e) = V(test_out, quadrant 0, e) - V(test_out, quadrant 2, e) and A/B_dc = (D(0.5) - D(0.25)) / (D(0.25) - D(0)) for each code, and keep the code whose A/B_dc lies nearest 1.
6. Pulse lo_i_p five times to return to RF mode, then lower test_en.

![A/B against trim code at tt](trim_curve.png)

A/B against trim code at tt, from test_out in the DC test and from rf_out in RF mode (the trim_curve bench, which
CI does not run, `make figures` after the clean-clone CI of 68c3a31). Over the 16 codes RF A/B falls from 0.987 to
0.965 and DC A/B from 0.968 to 0.954, so the two modes stand 0.010 to 0.018 apart, and the code moves A/B by at most
0.022. The D2S's push-pull stack is linear to first order whatever its bias, so the code, which sets that bias, has
almost no lever on A/B in either mode; the search keeps code 0 at tt, ss_cold and ss_hot and 15 at ff_cold, and
RF A/B after the search is 0.92 to 1.00 over the corners (rows trim_span, trim_monotonic, ab_trim_error and
trim_code_inside, pending; design notes).

## Sequencer logic

rtl/sequencer.sv is synthesisable SystemVerilog. Its asynchronous reset is test_en, taken through an always_comb
wire so that a test_en held low from power-up resets it in simulation as it does by level in silicon.
benches/sequencer_tb.sv checks it in Icarus against a reference model of the step table: every step of four full
passes entered and left with lo_i_p stopped high and low, test_en dropped after each step count, sixteen pulses past
the last step, the break-before-make order of each Gray step, no pair of complementary phases selected together,
and force_n low whenever run changes. A second instance starts with test_en low from time zero and counts unknown
output bits.

The stock OpenROAD flow takes it through sky130_fd_sc_hd (flow/sequencer, `python3 -m trilevel_tx.sequencer_flow`)
with the slow and fast corners and a 5% derate in the SDC. The clock is lo_i_p at the tester's fastest step, 8 ns
with 4 ns high, and a combinational generated clock sits on the clock gate's output. The kit has no 125 C Liberty
for these cells, so the slow corner is ss_100C_1v60.

| Figure (clean-clone CI of 2fcaf07) | Value | Limit |
|---|---|---|
| failures of sequencer_tb | 0 | 0 |
| unknown output bits after reset | 0 | 0 |
| routing, DRC and antenna violations | 0 | 0 |
| worst setup or hold slack, slow corner | +0.878 ns | ≥ 0 |
| worst setup or hold slack, fast corner | +0.278 ns | ≥ 0 |

At the first step rate that the benches use, 2 ns with 0.4 ns high, the slow corner missed by 2.0 ns: force_n is
decoded from the step and taken on the falling edge, half a period after the step changes. The analog test-mode
benches still pulse lo_i_p every 2 ns, since the sequencer's model in ngspice has no gate delays.

## Results

Figures from the whole `signoff run signoff/trilevel_tx.toml` in the clean-clone `.ci/run` of commit 9a348ad on
2026-12-22. "Extracted core" marks rows whose benches ran the drawn phase_modulator, the drawn upmixer or both from
their Magic extraction, with each device's fingers merged, and every other block as its schematic; "schematic" marks
benches with neither; "model" marks figures of the chain model, whose block runs used the extracted core; "RTL" and
"sky130hd flow" mark the sequencer's Icarus bench and its stock-flow run. Each cell is the worst over that corner's
five fixed-seed mismatch samples where the row has them. The benches drive each LO pin from 50 ohm with edges of
32 ps from 10% to 90%, running from time zero. Every RF-mode figure is read once the RF biases move less than the
limits of trilevel_tx/bias.py. Benches that never raise test_en hold the sequencer's pins at its reset levels; the
chain bench and the DC test run its logic in co-simulation, and the chain shows its outputs at those levels from
1 ns on (sequencer_static).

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

![Output spectrum at tt](spectrum.png)

The output's tones at tt, sample 1, with the phase rotating at +10 MHz at full envelope (sideband bench, clean-clone
run of 68c3a31). The
wanted tone is at LO + 10 MHz, the LO feedthrough at LO, and the sideband row judges every other tone from
LO - 70 MHz to LO + 80 MHz.

![Compression at ss_hot](compression.png)

Output against a 2.6 GHz tone at the D2S input at ss_hot (compression bench, clean-clone run of 68c3a31), with the
1 dB compression point.

## Power

The supply currents at tt, from the same run's chain bench (the stream and the rotating phase running, averaged from
the stream's first symbol) and block benches at code 8; driver_tb, which CI does not run, ran with `signoff sim` at
tt on commit 9a348ad:

| Domain or block | Current at tt | Bench |
|---|---|---|
| vdd, LO domain | 16.7 mA | chain |
| lo_buffer, with the modulator's switch-gate charge | 6.4 mA | lo_buffer_tb |
| limiter, into the upmixer's gates and wiring | 10.7 mA | limiter_tb |
| vdda, RF domain | 20.2 mA | chain |
| driver, with its reference and output legs | 10.9 mA | driver_tb |
| d2s at zero envelope | 4.0 mA | trim_bias_tb |
| trim_bias | 1.4 mA | trim_bias_tb |

The D2S's stack current rises with the envelope's common mode, which both quad outputs carry: from 4.1 mA at zero
to 7.0 mA at mid level and 11.4 mA at full level at tt in a scratch deck of the quad, D2S and driver (first lift
pfet), so the RF domain draws about 4 mA more in the chain than its blocks at rest. The chain draws 66.4 mW at tt
against 70 mW at code 8, averaged from the first symbol over the chain bench's seeded 30-symbol stream (codes
022222122120011000010111112221, mean level 0.275 V, just above the mid level) with the phase rotating at 10 MHz.
The draw rises with the envelope's mean level, so an envelope held at full level draws more than 70 mW at tt at
code 8 and fails the power figure in that condition. The trim codes span 3.0 to 5.0 mA of D2S current at tt
(d2s_bias), about 3.6 mW.

The quad's switches are 140 um, about half of what the plan's 10 ohm rule asks, because the quad's gates set most
of the limiter's current. The env-side switch reads 17.6 ohm at ss_hot, and the row env_switch_resistance stands
unmet in the pending list. With the quad alone changed (abtrim at tt and ss_hot on a scratch copy of 8d3511b), RF
A/B at code 8 fell by 0.026 at tt and 0.023 at ss_hot, and A/B in the DC test moved by under 0.001, so the two
modes came closer. The lighter quad saved 2.7 mA in the limiter's taper and gave 1.4 dB more gain at every corner,
which let the driver run at 10.4 mA from a 450 um device instead of 14.6 mA from 300 um. The kit's low-threshold
nfet meets the rule at 220 um, but the wider quad and the taper it needs took the chain to 72.4 mW at tt in a scratch
run (design notes, upmixer).

## Chain model

trilevel_tx/model.py models the chain from parameters that block runs of the transistors make at the same corner,
on the extracted core, and never from the chain run it is compared with:

| Parameter | Block run | Measurement |
|---|---|---|
| ψ(φ), the carrier phasor against the baseband phase | phase run | 16 phases over the four quadrants in one transient, each held 3 ns from the start of a 0.6 ns raised-cosine move along the circle; lo_p - lo_n over the last four carrier periods |
| P(0), P(mid), P(full) | level run | rf_out at φ = 0.3 rad with env held at 0, 0.25 and 0.5 V |
| envelope step response, d_env | level run | demodulated rf_out across the steps 0, 0.25, 0.5, 0 V, normalised; d_env at its 50% point from the env edge |
| d_phase | phase run | time for rf_out's phase to make half of each 22.5 degree step |
| output noise floor | .noise | D2S and driver at the full-level common mode near 2.6 GHz |

ψ is taken at the upmixer's gates, where a phase move settles within a few carrier periods, while rf_out rings with
the driver's gate tank for about 3 ns. The model fits a Fourier series to ψ; with the phase rotating at 10 MHz, tone
k at LO + k·10 MHz is its k-th coefficient. The noise floor leaves out the clocked modulator, limiter and quad,
because ngspice has no periodic noise analysis, so it is an estimate.

The EVM runs a 20 MHz LTE-like OFDM frame (1200 used 15 kHz subcarriers of a 2048-point FFT at 30.72 MHz, 64-QAM,
four symbols, seed 1, built at run time by trilevel_tx/qam.py) through the model. Its envelope, scaled so that the
frame's peak is the full code, goes through the second-order three-level modulator at 522.24 MHz of
trilevel_tx/stream.py, and its phase through ψ. The phase path is delayed by one stream sample of the modulator's
signal transfer, half a sample of hold and d_env - d_phase, so that both paths reach rf_out together; the receiver
removes one complex gain and one time shift. ACLR is the worse of the 18 MHz channels at ±20 MHz against the main
one.

| Figure (model bench, clean-clone CI of 68c3a31) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| model sideband (dBc) | -40.5 | -40.6 | -47.7 | -34.2 |
| EVM, aligned (%) | 2.24 | 2.86 | 2.13 | 3.02 |
| EVM, not aligned (%) | 3.67 | 4.06 | 3.55 | 4.24 |
| ACLR at 20 MHz (dB) | -31.4 | -30.6 | -31.5 | -30.9 |
| envelope-to-output delay d_env (ns) | 0.42 | 0.42 | 0.42 | 0.39 |
| phase-to-output delay d_phase (ns) | 0.79 | 0.85 | 0.88 | 0.65 |
| output noise floor (dBm/Hz, estimate) | -153.5 | -156.4 | -153.5 | -153.6 |

A user's digital front end aligns the two paths by delaying the phase against the stream by d_env - d_phase plus
its own modulator's delay. The sideband bench compares the model's sideband with the transistors' at each corner
and sample: they agree within 0.02 to 1.31 dB over the twenty runs (row model_agreement).

![Chain model at tt](model_output.png)

The carrier's phase error against the baseband phase from the block run at tt (model bench, clean-clone run of
68c3a31), with the model's Fourier fit, and the envelope path's step response.

## Crossings

The crossings of the specification's ranges that the locked corners leave out ran once outside CI
(`make crossings`, signoff run of benches/crossings.toml on 9a348ad), each block on its
shortest bench: ss at -40 C and 1.98 V with res and cap high (ss_cold_high), ff at 125 C and 1.62 V with res and cap
low (ff_hot_low), ss at -40 C and 1.62 V with res and cap low (ss_passives_low), and ff at -40 C and 1.98 V with res
and cap high (ff_passives_high).

| Row | Limit | ss_cold_high | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| lo_gap | ≥ 0 ps | 4.340 | 19.10 | 24.96 | 3.663 |
| lo_phase_level | ≥ 0.9 | 1.044 | 1.031 | 1.016 | 1.041 |
| limiter_swing | ≥ 0.9 | 1.024 | 0.9459 | 0.9761 | 1.020 |
| limiter_cycles | ≤ 0 | 0 | 0 | 0 | 0 |
| pm_switch_resistance | ≤ 300 ohm | 101.5 | 258.2 | 236.9 | 75.45 |
| env_switch_resistance | ≤ 10 ohm | 6.777 | 16.39 | 13.82 | 5.064 |
| d2s_current | 3.2 to 4.8 mA | 3.817 | 4.176 | 5.141 | 3.136 |
| bias_startup | ≤ 30 ns | 25.94 | 20.55 | 19.57 | 28.25 |
| driver_reference_loop | ≤ -3 dB | -3.633 | -3.471 | -3.440 | -3.879 |
| compression | ≥ 3 dBm | 5.432 | 6.263 | 5.617 | 5.766 |

Every block works at every crossing. The env-side switch misses its 10 ohm rule there as at the locked corners
(pending list). One row misses there and is listed as an open design case: the D2S current at code 8 reaches
5.14 mA with ss devices and low resistors and 3.14 mA with ff devices and high resistors, since the reference's
constant-gm and Vgs/R shares both follow the resistor. trim_bias now starts within 28.3 ns at every crossing. The
mismatch samples run only at the four locked corners.

## Run time

The clean-clone `.ci/run` of commit 9a348ad, with HOME empty, took 22.2 minutes on 8 cores (17.1 for 51f4c1d and
20.7 for 2fcaf07). Its whole `signoff run` of the three configurations, faults included, cost 151.1 minutes of one
core, counted run by run from the run folders by `python3 tools/bench_times.py`, which the CI prints at its end:

| Configuration | Part | Bench | Runs | Minutes of one core |
|---|---|---|---|---|
| trilevel_tx | spec | sideband | 20 | 68.9 |
| trilevel_tx | spec | abtrim | 4 | 27.5 |
| trilevel_tx | spec | chain | 4 | 8.6 |
| trilevel_tx | spec | leakage | 20 | 7.6 |
| trilevel_tx | spec | model | 4 | 6.1 |
| trilevel_tx | spec | lo_buffer_tb | 20 | 5.6 |
| trilevel_tx | spec | settling | 4 | 5.4 |
| trilevel_tx | fault heavy_phase_wire | model | 4 | 3.8 |
| trilevel_tx | spec | sequencer_flow | 1 | 2.9 |
| trilevel_tx | spec | startup | 4 | 2.8 |
| trilevel_tx | spec | d2s_bias | 24 | 2.7 |
| trilevel_tx | spec | lo_buffer_test_tb | 4 | 2.3 |
| trilevel_tx | spec | trim_bias_tb | 4 | 2.1 |
| trilevel_tx | fault narrow_gate_feed | settling | 1 | 1.1 |
| trilevel_tx | spec | the seven others | 22 | 2.5 |
| trilevel_tx | faults swapped_trim_bits and swapped_gray_steps | d2s_bias, sequencer_tb | 5 | 0.4 |
| trilevel_tx | cells and faults | the core's extraction and LVS, the faults' patches | 28 | 0.0 |
| phase_modulator and upmixer | all | DRC, LVS, extraction, one row each, one fault | 19 | 0.5 |
| all | | | 192 | 151.1 |

Each run counts as one core for its wall time, with eight runs sharing the machine, so a run's minutes are longer
than the same run alone, and the minutes depend on the machine's load. The sideband bench's twenty runs
take about half: each is the 124 ns chain run and the model's 54 ns block run at the same corner and sample. The
longest single run is abtrim's DC test, which runs the sequencer's logic in co-simulation and holds each level
12 ns. The run of 51f4c1d cost 112.9 minutes of one core with the same benches but for the LO path that d2s_bias and
trim_bias_tb now run (1.2 and 0.8 minutes there against 2.7 and 2.1 here); its sideband bench, unchanged since, took
50.5 minutes against 68.9 here. The run of b48bc5a, which changed no bench and gave the same figures, took
19.3 minutes and 127.6 minutes of one core, its sideband bench 53.1, so most of the difference is the machine's
speed on the day.
