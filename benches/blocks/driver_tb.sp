driver's supply current at zero envelope, with the d2s, upmixer, trim_bias and test_tap ahead of it and the lo
+ path running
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

* rf supply through the package, with the rf domain's decoupling
vsupply supply 0 {vdda}
rfeed supply feed 0.5
lfeed feed vdda 1n
xdecouple vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdda damp vssa sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vssa 0 0

* lo path with a static baseband phase
.param rate=0 phase=0.3 vdd_start={vdd}
.include ../lo_path.spice
.include ../lo.spice
.include ../baseband.spice

* envelope 0 from 50 ohm
venv env_source 0 0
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
vmeter_driver vdda driver_supply 0
xdriver out rf_out driver_supply vssa driver
rload rf_out 0 50
cpad rf_out 0 0.2p

.control
set num_threads=1
save i(vmeter_driver)
tran 2p 20.004n 0 8p

* uniform 2 ps grid, so a window's mean is its integral over its length
linearize
let supply_current = vmeter_driver#branch
let driver_current_ma = 1000 * mean(supply_current[7500,10000])
print driver_current_ma
.endc
.end
