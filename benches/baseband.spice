* baseband from 50 ohm, 0.5 V peak differential at 0.3 V
bbb_i_p bb_i_p_source 0 v = 0.3 + 0.25 * cos(2 * 3.14159265358979 * {rate} * time + {phase})
bbb_i_n bb_i_n_source 0 v = 0.3 - 0.25 * cos(2 * 3.14159265358979 * {rate} * time + {phase})
bbb_q_p bb_q_p_source 0 v = 0.3 + 0.25 * sin(2 * 3.14159265358979 * {rate} * time + {phase})
bbb_q_n bb_q_n_source 0 v = 0.3 - 0.25 * sin(2 * 3.14159265358979 * {rate} * time + {phase})
rbb_i_p bb_i_p_source bb_i_p 50
rbb_i_n bb_i_n_source bb_i_n 50
rbb_q_p bb_q_p_source bb_q_p 50
rbb_q_n bb_q_n_source bb_q_n 50
