d2s divider ratios and path gains at dc and 2.6 GHz, with its upmixer, trim_bias, test_tap and driver, the quad held
+ by the lo path
.include ../../cells/lo_buffer.spice
.include ../../cells/sequencer_pins.spice
.include ../../cells/sequencer_held.spice
.include ../../cells/phase_modulator.spice
.include ../../cells/limiter.spice
.include ../../cells/upmixer.spice
.include ../../cells/d2s.spice
.include ../../cells/trim_bias.spice
.include ../../cells/test_tap.spice
.include ../../cells/driver.spice

* supply through the package, with the rf domain's decoupling
vsupply supply 0 {vdda}
rfeed supply feed 0.5
lfeed feed vdda 1n
xdecouple vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdda damp vssa sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vssa 0 0

* static quadrant from the lo path, envelope 0 from 50 ohm with the ac stimulus
.param quadrant0=0 vdd_start={vdd}
.include ../lo_path.spice
.include ../lo_stopped.spice
venv env_source 0 dc 0 ac 1
renv env_source env 50

* trim code 8 from 50 ohm, rf mode
vtrim3 trim3_source 0 {vdda}
vtrim_low trim_low 0 0
rtrim3 trim3_source trim3 50
vtest test_en 0 0

* chain
xquad lo_p lo_n env up_p up_n vssa upmixer
xbias trim3 trim_low trim_low trim_low tap_cs tap_cd lift_bias vdda vssa trim_bias
xdut up_p up_n tap_cs tap_cd lift_bias out vdda vssa d2s
xtap out test_out test_en vdda vssa test_tap
xdriver out rf_out vdda vssa driver
rload rf_out 0 50
cpad rf_out 0 0.2p

.control
set num_threads=1

* quad held on the cd side
op
ac lin 3 1e3 2.6e9
let ratio_cd_dc = mag(v(xdut.gate_cd)[0] / v(up_n)[0])
let ratio_cd_rf = mag(v(xdut.gate_cd)[2] / v(up_n)[2])
let gain_cd_dc = mag(v(out)[0] / v(up_n)[0])
let gain_cd_rf = mag(v(out)[2] / v(up_n)[2])

* quad held on the cs side
alterparam quadrant0=1
reset
op
ac lin 3 1e3 2.6e9
let ratio_cs_dc = mag(v(xdut.gate_cs)[0] / v(up_p)[0])
let ratio_cs_rf = mag(v(xdut.gate_cs)[2] / v(up_p)[2])
let gain_cs_dc = mag(v(out)[0] / v(up_p)[0])
let gain_cs_rf = mag(v(out)[2] / v(up_p)[2])
let ratio_cd_dc = ac1.ratio_cd_dc
let ratio_cd_rf = ac1.ratio_cd_rf
let gain_cd_dc = ac1.gain_cd_dc
let gain_cd_rf = ac1.gain_cd_rf
let gain_match_dc_pct = 100 * (gain_cd_dc / gain_cs_dc - 1)
let gain_match_rf_pct = 100 * (gain_cd_rf / gain_cs_rf - 1)
print ratio_cs_dc ratio_cs_rf ratio_cd_dc ratio_cd_rf gain_match_dc_pct gain_match_rf_pct
.endc
.end
