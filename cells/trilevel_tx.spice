.subckt trilevel_tx vdd vss vdda vssa lo_i_p lo_i_n lo_q_p lo_q_n bb_i_p bb_i_n bb_q_p bb_q_n env rf_out trim3 trim2
+ trim1 trim0 test_en test_out

* lo domain
xsequencer test_en lo_i_p run force_n sel_ip sel_in sel_qp sel_qn vdd vss sequencer
xbuffer lo_i_p lo_i_n lo_q_p lo_q_n run force_n sel_ip sel_in sel_qp sel_qn ph_ip ph_in ph_qp ph_qn vdd vss lo_buffer
xmodulator ph_ip ph_in ph_qp ph_qn bb_i_p bb_i_n bb_q_p bb_q_n pm_p pm_n vss phase_modulator
xlimiter pm_p pm_n lo_p lo_n vdd vss limiter

* rf domain
xmixer lo_p lo_n env up_p up_n vssa upmixer
xbias trim3 trim2 trim1 trim0 tap_cs tap_cd lift_bias vdda vssa trim_bias
xd2s up_p up_n tap_cs tap_cd lift_bias d2s_out vdda vssa d2s
xtap d2s_out test_out test_en vdda vssa test_tap
xdriver d2s_out rf_out vdda vssa driver

* estimated wire loads between blocks
* The switch core's own wiring comes from its extraction (13 to 15 fF on each phase, 72 fF on lo_p and lo_n,
* 126 to 133 fF on up_p and up_n), so these stand only for the wires that reach it.
cwire_ph_ip ph_ip vss 8f
cwire_ph_in ph_in vss 8f
cwire_ph_qp ph_qp vss 8f
cwire_ph_qn ph_qn vss 8f
cwire_pm_p pm_p vss 4f
cwire_pm_n pm_n vss 4f
cwire_lo_p lo_p vss 10f
cwire_lo_n lo_n vss 10f
cwire_up_p up_p vssa 8f
cwire_up_n up_n vssa 8f
cwire_d2s d2s_out vssa 15f
cwire_rf rf_out vssa 30f

* decoupling
xdecouple vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20  $ 36 pF holds the lo domain's 2.6 GHz current pulses
xdecouplea vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20  $ 36 pF keeps the rf bias quiet under the driver's current

* damping
* Damp each domain with a second 36 pF behind 5 ohm: the package's 1 nH against the plain decoupling rings near
* 0.8 GHz with a Q near 10, which the limiter's resistor loads and the RF bias taps pick up.
xdamp vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20  $ 5 ohm, about the ring's sqrt(L/C)
xdampcap damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdampa vdda dampa vssa sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcapa dampa vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
.ends
