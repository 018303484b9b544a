limiter fed by the lo buffer and modulator on the package feed, into the upmixer
.include ../../cells/lo_buffer.spice
.include ../../cells/sequencer_pins.spice
.include ../../cells/sequencer_held.spice
.include ../../cells/phase_modulator.spice
.include ../../cells/limiter.spice
.include ../../cells/upmixer.spice

* supplies through the package, with the lo domain's decoupling and damping
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
xdecouple vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vss 0 0

* sources
.param rate = 10e6 phase = 0
.include ../lo.spice
.include ../baseband.spice
vtest test_en 0 0
venv env_source 0 0.5

* sequencer held in reset, buffer and modulator
xsequencer test_en lo_i_p run force_n sel_ip sel_in sel_qp sel_qn vdd vss sequencer
xbuffer lo_i_p lo_i_n lo_q_p lo_q_n run force_n sel_ip sel_in sel_qp sel_qn ph_ip ph_in ph_qp ph_qn vdd vss lo_buffer
cwire_ph_ip ph_ip vss 8f
cwire_ph_in ph_in vss 8f
cwire_ph_qp ph_qp vss 8f
cwire_ph_qn ph_qn vss 8f
xmodulator ph_ip ph_in ph_qp ph_qn bb_i_p bb_i_n bb_q_p bb_q_n pm_p pm_n vss phase_modulator
cwire_pm_p pm_p vss 4f
cwire_pm_n pm_n vss 4f

* DUT
vmeter vdd vdd_limiter 0
xdut pm_p pm_n lo_p lo_n vdd_limiter vss limiter
cwire_lo_p lo_p vss 10f
cwire_lo_n lo_n vss 10f

* upmixer and the d2s dividers' input capacitance, about 0.4 pF a side
xmixer lo_p lo_n env up_p up_n vss upmixer
xdivider_p up_p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xdivider_n up_n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* control
.control
set num_threads=1
save v(vdd) v(xdut.cmos_p) v(xdut.cmos_n) v(lo_p) v(lo_n) vmeter#branch
tran 2p 14.002n 0 4p
meas tran limiter_current avg vmeter#branch from=8n to=14n
let limiter_current_ma = 1000 * limiter_current
print limiter_current_ma
set wr_singlescale
set wr_vecnames
wrdata limiter_tb.txt v(vdd) v(xdut.cmos_p) v(xdut.cmos_n) v(lo_p) v(lo_n)
.endc
.end
