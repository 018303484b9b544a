trim_bias loops by tian probes: replica loop phase margin, constant-gm loop peak gain
.include ../cells/d2s.spice
.include ../cells/trim_bias.spice
.include ../cells/test_tap.spice
.include ../cells/driver.spice

* supply through the package, with the rf domain's decoupling
vsupply supply 0 {vdda}
rfeed supply feed 0.5
lfeed feed vdda 1n
xdecouple vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdda damp vssa sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vssa 0 0

* static quadrant, envelope 0 from 50 ohm
vlo_p lo_p_source 0 {vdd}
vlo_n lo_n_source 0 0
rlo_p lo_p_source lo_p 10
rlo_n lo_n_source lo_n 10
venv env_source 0 0
renv env_source env 50

* code 8, rf mode
vtrim3 trim3_source 0 {vdda}
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50
vtest test_en 0 0

* chain
xquad lo_p lo_n env up_p up_n vssa upmixer
xbias trim3 trim2 trim1 trim0 tap_cs tap_cd lift_bias vdda vssa trim_bias
xd2s up_p up_n tap_cs tap_cd lift_bias out vdda vssa d2s
xtap out test_out test_en vdda vssa test_tap
xdriver out rf_out vdda vssa driver
rload rf_out 0 50
cpad rf_out 0 0.2p

.control
set num_threads=1

* replica loop, negative feedback
alter v.xbias.vprobe_replica acmag = 1
ac dec 40 10k 100g
let ratio = -v(xbias.rtop) / v(xbias.shift_gate)
set voltage_plot = $curplot
alter v.xbias.vprobe_replica acmag = 0
alter i.xbias.iprobe_replica acmag = 1
ac dec 40 10k 100g
alter i.xbias.iprobe_replica acmag = 0
let current = i(v.xbias.vprobe_replica)
let tv = {$voltage_plot}.ratio
let ti = -current / (1 + current)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let replica_dc_gain_db = gain_db[0]
meas ac replica_crossover when gain_db=0 fall=1
meas ac replica_crossover_phase find phase_deg at=replica_crossover
let replica_pm_deg = 180 + replica_crossover_phase
let replica_crossover_mhz = replica_crossover / 1e6
print replica_dc_gain_db replica_crossover_mhz

* worst over the negative-feedback loops, the replica loop alone
let bias_pm_deg = replica_pm_deg
print bias_pm_deg

* constant-gm loop, positive feedback near 2/3 at dc
alter v.xbias.vprobe_reference acmag = 1
ac dec 40 10k 100g
let ratio = -v(xbias.mirror) / v(xbias.feed_gate)
set voltage_plot = $curplot
alter v.xbias.vprobe_reference acmag = 0
alter i.xbias.iprobe_reference acmag = 1
ac dec 40 10k 100g
alter i.xbias.iprobe_reference acmag = 0
let current = i(v.xbias.vprobe_reference)
let tv = {$voltage_plot}.ratio
let ti = -current / (1 + current)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let reference_dc_gain_db = gain_db[0]
let bias_peak_gain_db = vecmax(gain_db)
print reference_dc_gain_db bias_peak_gain_db
.endc
.end
