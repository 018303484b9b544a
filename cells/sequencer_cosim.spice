.subckt sequencer test_en lo_i_p run force_n sel_ip sel_in sel_qp sel_qn vdd vss

* bridges in
ain [%vd(test_en vss) %vd(lo_i_p vss)] [test_en_d lo_i_p_d] sequencer_adc
.model sequencer_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* logic
* Set the model's output delay to a clock-to-output of the standard cells (its default is 1 ns).
alogic [test_en_d lo_i_p_d] [run_d force_n_d sel_ip_d sel_in_d sel_qp_d sel_qn_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

* bridges out
aout [run_d force_n_d sel_ip_d sel_in_d sel_qp_d sel_qn_d] [run_a force_n_a sel_ip_a sel_in_a sel_qp_a sel_qn_a] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* pins
* Take each output through transistors on vdd and vss, so the pins see a cell's drive and edges rather
* than the bridge's ideal source.
xpins test_en lo_i_p run_a force_n_a sel_ip_a sel_in_a sel_qp_a sel_qn_a run force_n sel_ip sel_in sel_qp sel_qn vdd vss
+ sequencer_pins
.ends
