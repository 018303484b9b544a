.subckt sequencer_pins test_en lo_i_p run_core force_n_core sel_ip_core sel_in_core sel_qp_core sel_qn_core
+ run force_n sel_ip sel_in sel_qp sel_qn vdd vss

* input pins as sky130_fd_sc_hd inputs
xtest_n test_en_load test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one standard-cell gate input
xtest_p test_en_load test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xclock_n lo_i_p_load lo_i_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ the clock gate's latch and and gate
xclock_p lo_i_p_load lo_i_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

* output buffers as sky130_fd_sc_hd__buf_2
xrun_buffer run_core run vdd vss sequencer_output_buffer
xforce_buffer force_n_core force_n vdd vss sequencer_output_buffer
xsel_ip_buffer sel_ip_core sel_ip vdd vss sequencer_output_buffer
xsel_in_buffer sel_in_core sel_in vdd vss sequencer_output_buffer
xsel_qp_buffer sel_qp_core sel_qp vdd vss sequencer_output_buffer
xsel_qn_buffer sel_qn_core sel_qn vdd vss sequencer_output_buffer
.ends

.subckt sequencer_output_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ buf_2 first stage
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18  $ buf_2 output: two 0.65 um fingers
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two 1 um fingers
.ends
