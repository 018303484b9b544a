* lo pins stopped and a static baseband, from 50 ohm
* Stop the lo with lo_i_p and lo_q_n high, where the rf benches start it; the baseband's sign then picks the static
* quadrant that the DC-coupled limiter passes to the quad, lo_p high for quadrant0 = 1.
vlo_i_p lo_i_p_source 0 pwl(0 {vdd_start} 2n {vdd})
vlo_i_n lo_i_n_source 0 0
vlo_q_p lo_q_p_source 0 0
vlo_q_n lo_q_n_source 0 pwl(0 {vdd_start} 2n {vdd})
rlo_i_p lo_i_p_source lo_i_p 50
rlo_i_n lo_i_n_source lo_i_n 50
rlo_q_p lo_q_p_source lo_q_p 50
rlo_q_n lo_q_n_source lo_q_n 50
vbb_i_p bb_i_p_source 0 {0.3 - 0.25 * (2 * quadrant0 - 1)}
vbb_i_n bb_i_n_source 0 {0.3 + 0.25 * (2 * quadrant0 - 1)}
vbb_q_p bb_q_p_source 0 0.3
vbb_q_n bb_q_n_source 0 0.3
rbb_i_p bb_i_p_source bb_i_p 50
rbb_i_n bb_i_n_source bb_i_n 50
rbb_q_p bb_q_p_source bb_q_p 50
rbb_q_n bb_q_n_source bb_q_n 50
