trim_bias with d2s, test_tap and driver at env 0, from power-up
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

* supply ramped in 2 ns through the package, with the rf domain's decoupling
vsupply supply 0 pwl(0 0 2n {vdda})
rfeed supply feed 0.5
lfeed feed vdda 1n
xdecouple vdda vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdda damp vssa sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vssa 0 0

* ammeters on the rf blocks
vmeter_d2s vdda d2s_supply 0
vmeter_bias vdda bias_supply 0

* static quadrant from the lo path, whose supply ramps with vdda, envelope 0 from 50 ohm
.param quadrant0=1 vdd_start=0
.include ../lo_path.spice
.include ../lo_stopped.spice
venv env_source 0 0
renv env_source env 50

* trim pins and test enable from 50 ohm
.param code3=1 code2=0 code1=0 code0=0 test=0
vtrim3 trim3_source 0 pwl(0 0 2n {code3 * vdda})
vtrim2 trim2_source 0 pwl(0 0 2n {code2 * vdda})
vtrim1 trim1_source 0 pwl(0 0 2n {code1 * vdda})
vtrim0 trim0_source 0 pwl(0 0 2n {code0 * vdda})
vtest test_source 0 pwl(0 0 2n {test * vdda})
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50
rtest test_source test_en 50

* chain
xquad lo_p lo_n env up_p up_n vssa upmixer
xbias trim3 trim2 trim1 trim0 tap_cs tap_cd lift_bias bias_supply vssa trim_bias
xdut up_p up_n tap_cs tap_cd lift_bias out d2s_supply vssa d2s
xtap out test_out test_en vdda vssa test_tap
xdriver out rf_out vdda vssa driver
rload rf_out 0 50
cpad rf_out 0 0.2p

.control
set num_threads=1
save v(vdda) v(tap_cs) v(tap_cd) v(lift_bias) v(xdut.gate_cs) v(xdut.gate_cd) v(out) v(xdriver.bias) i(vmeter_d2s) i(vmeter_bias)

* power-up at code 8
tran 20p 150n 0 20p uic
meas tran d2s_current avg i(vmeter_d2s) from=130n to=150n
meas tran trim_bias_current avg i(vmeter_bias) from=130n to=150n
meas tran tap_cs_8_v avg v(tap_cs) from=130n to=150n
meas tran tap_cd_v avg v(tap_cd) from=130n to=150n
meas tran lift_v avg v(lift_bias) from=130n to=150n
meas tran cs_gate_v avg v(xdut.gate_cs) from=130n to=150n
meas tran cd_gate_v avg v(xdut.gate_cd) from=130n to=150n
meas tran out_v avg v(out) from=130n to=150n
meas tran supply_v avg v(vdda) from=130n to=150n
meas tran driver_bias_rf avg v(xdriver.bias) from=130n to=150n
let d2s_ma = 1000 * d2s_current
let trim_bias_ma = 1000 * trim_bias_current
let lift_headroom_v = supply_v - cd_gate_v

* last time each bias leaves its 1% band
let tap_cs_error = abs(v(tap_cs) / tap_cs_8_v - 1)
let tap_cd_error = abs(v(tap_cd) / tap_cd_v - 1)
let lift_error = abs(v(lift_bias) / lift_v - 1)
let cs_gate_error = abs(v(xdut.gate_cs) / cs_gate_v - 1)
let cd_gate_error = abs(v(xdut.gate_cd) / cd_gate_v - 1)
meas tran tap_cs_settle when tap_cs_error=0.01 fall=last
meas tran tap_cd_settle when tap_cd_error=0.01 fall=last
meas tran lift_settle when lift_error=0.01 fall=last
meas tran cs_gate_settle when cs_gate_error=0.01 fall=last
meas tran cd_gate_settle when cd_gate_error=0.01 fall=last
compose settle_times values $&tap_cs_settle $&tap_cd_settle $&lift_settle $&cs_gate_settle $&cd_gate_settle
let settle_ns = 1e9 * vecmax(settle_times)
print d2s_ma trim_bias_ma tap_cs_8_v tap_cd_v cs_gate_v cd_gate_v out_v lift_headroom_v settle_ns

.endc
.end
