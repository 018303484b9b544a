lo buffer in rf mode into the phase modulator
.include ../../cells/phase_modulator.spice
.include ../../cells/lo_buffer.spice
.include ../../cells/sequencer_pins.spice
.include ../../cells/sequencer_held.spice

.param period=384.6p
.param width={0.51*period-40p}

* supply and decoupling
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
xdecouple vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vss 0 0

* lo, each pin high for 51% of the period, q lagging by a quarter
vip lo_ip 0 pulse(0 {vdd} {0.995*period-20p} 40p 40p {width} {period})
vin lo_in 0 pulse(0 {vdd} {0.495*period-20p} 40p 40p {width} {period})
vqp lo_qp 0 pulse(0 {vdd} {0.245*period-20p} 40p 40p {width} {period})
vqn lo_qn 0 pulse(0 {vdd} {0.745*period-20p} 40p 40p {width} {period})
rip lo_ip lo_i_p 50
rin lo_in lo_i_n 50
rqp lo_qp lo_q_p 50
rqn lo_qn lo_q_n 50

* sequencer held in reset
vtest test 0 0
rtest test test_en 50
xsequencer test_en lo_i_p run force_n sel_ip sel_in sel_qp sel_qn vdd vss sequencer

* dut
xdut lo_i_p lo_i_n lo_q_p lo_q_n run force_n sel_ip sel_in sel_qp sel_qn ph_ip ph_in ph_qp ph_qn vdd vss lo_buffer

* phase wires
cwire_ip ph_ip vss 20f
cwire_in ph_in vss 20f
cwire_qp ph_qp vss 20f
cwire_qn ph_qn vss 20f

* modulator load, baseband at its common mode
vbb bb 0 0.3
rbb_ip bb bb_i_p 50
rbb_in bb bb_i_n 50
rbb_qp bb bb_q_p 50
rbb_qn bb bb_q_n 50
xload ph_ip ph_in ph_qp ph_qn bb_i_p bb_i_n bb_q_p bb_q_n pm_p pm_n vss phase_modulator

.control
set num_threads=1
save v(ph_ip) v(ph_in) v(ph_qp) v(ph_qn) v(vdd) i(vsupply)
tran 1p 9.7n 0 2p

* supply current over 16 periods once the decoupling has settled
let tstart = 3.5n
let tstop = tstart + 16 * 384.6p
meas tran supply_a avg i(vsupply) from=$&tstart to=$&tstop
let lo_buffer_current_ma = -1000 * supply_a
print lo_buffer_current_ma

* phases for the gap, level and duty, which the post script measures
set wr_singlescale
set wr_vecnames
wrdata lo_buffer_tb.txt v(ph_ip) v(ph_in) v(ph_qp) v(ph_qn) v(vdd)
.endc
.end
