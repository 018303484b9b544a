* lo domain through the package, ramped in 2 ns from vdd_start
vsupply_lo supply_lo 0 pwl(0 {vdd_start} 2n {vdd})
rfeed_lo supply_lo feed_lo 0.5
lfeed_lo feed_lo vdd 1n
xdecouple_lo vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp_lo vdd damp_lo vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap_lo damp_lo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground_lo vss 0 0

* sequencer held in reset, buffer, modulator and limiter
xsequencer test_en lo_i_p run force_n sel_ip sel_in sel_qp sel_qn vdd vss sequencer
xbuffer lo_i_p lo_i_n lo_q_p lo_q_n run force_n sel_ip sel_in sel_qp sel_qn ph_ip ph_in ph_qp ph_qn vdd vss lo_buffer
cwire_ph_ip ph_ip vss 8f
cwire_ph_in ph_in vss 8f
cwire_ph_qp ph_qp vss 8f
cwire_ph_qn ph_qn vss 8f
xmodulator ph_ip ph_in ph_qp ph_qn bb_i_p bb_i_n bb_q_p bb_q_n pm_p pm_n vss phase_modulator
cwire_pm_p pm_p vss 4f
cwire_pm_n pm_n vss 4f
xlimiter pm_p pm_n lo_p lo_n vdd vss limiter
cwire_lo_p lo_p vss 10f
cwire_lo_n lo_n vss 10f
