driver constant-gm loop gain by tian probe
.include ../cells/d2s.spice
.include ../cells/trim_bias.spice
.include ../cells/test_tap.spice
.include ../cells/upmixer.spice
.include ../cells/driver.spice

* supplies through the package, with the rf domain's decoupling and damping
vsupply supply 0 {vdda}
rfeed supply feed 0.5
lfeed feed vdda 1n
xdecouple vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdda damp vssa sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vssa 0 0

* quad held in one state, env at full level, code 8, rf mode
vlo_p lo_p 0 {vdd}
vlo_n lo_n 0 0
venv env_source 0 0.5
renv env_source env 50
vtrim3 trim3 0 {vdda}
vtrim_low trim_low 0 0
vtest test_en 0 0

* DUT
xquad lo_p lo_n env up_p up_n vssa upmixer
xbias trim3 trim_low trim_low trim_low tap_cs tap_cd lift_bias vdda vssa trim_bias
xd2s up_p up_n tap_cs tap_cd lift_bias out vdda vssa d2s
xtap out test_out test_en vdda vssa test_tap
xdut out rf_out vdda vssa driver
rload rf_out 0 50
cpad rf_out 0 0.2p

* control
* The loop is positive feedback with a loop gain below one at every frequency, so it has no crossover; its
* figure is the peak of the loop gain.
.control
set num_threads=1
alter v.xdut.vprobe_reference acmag = 1
ac dec 40 1k 100g
let ratio = -v(xdut.bias) / v(xdut.bias_wide)
set voltage_plot = $curplot
alter v.xdut.vprobe_reference acmag = 0
alter i.xdut.iprobe_reference acmag = 1
ac dec 40 1k 100g
let current = i(v.xdut.vprobe_reference)
let tv = {$voltage_plot}.ratio
let ti = -current / (1 + current)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
meas ac driver_loop_peak_db max gain_db
meas ac driver_loop_dc_db find gain_db at=1k
print driver_loop_peak_db driver_loop_dc_db
.endc
.end
