* env from 50 ohm
renv env_source env 50

* pa input and pad
rload rf_out 0 50
cpad rf_out 0 0.2p

* DUT
xdut vdd 0 vdda 0 lo_i_p lo_i_n lo_q_p lo_q_n bb_i_p bb_i_n bb_q_p bb_q_n env rf_out trim3 trim2 trim1 trim0 test_en test_out trilevel_tx
