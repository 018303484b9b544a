.subckt sequencer test_en lo_i_p run force_n sel_ip sel_in sel_qp sel_qn vdd vss

* pins at the reset levels
* Hold the outputs where a low test_en resets them (run and force_n high, no quadrant selected), for benches
* that never raise test_en: the logic then acts on nothing, and its bridges' events cost over a third of a run.
xpins test_en lo_i_p vdd vdd vss vss vss vss run force_n sel_ip sel_in sel_qp sel_qn vdd vss sequencer_pins
.ends
