phase-modulator branch resistance over the baseband swing

.include supplies.spice

* baseband pins from 50 ohm; the swept source runs 5 mV high so the pin spans 0.05 to 0.55 V at 100 uA
vb bb_source 0 0.3
rb bb_source bb 50
vin in_source 0 0.3
rin in_source bb_i_n 50
vqp qp_source 0 0.3
rqp qp_source bb_q_p 50
vqn qn_source 0 0.3
rqn qn_source bb_q_n 50
it pm_p 0 100u

* dut: phases ip and qn high, so the branch from bb_i_p to first_p conducts
xmod vdd 0 0 vdd bb bb_i_n bb_q_p bb_q_n pm_p pm_n 0 phase_modulator

* control
.control
set num_threads=1
dc vb 0.055 0.555 0.01
let branch = (v(bb) - v(xmod.first_p)) / 100u
meas dc pm_branch_ohm max branch
meas dc pm_branch_top_ohm find branch at=0.555
.endc
