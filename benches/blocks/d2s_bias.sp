d2s current at code 8 and the end codes, and the stack's headroom at the dc test's full-level static points:
+ operating points of trim_bias, d2s, test_tap and driver, the quad held by the lo path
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

* supply through the package
vsupply supply 0 {vdda}
rfeed supply feed 0.5
lfeed feed vdda 1n
vground vssa 0 0

* ammeter on the d2s
vmeter_d2s vdda d2s_supply 0

* static quadrant from the lo path, envelope from 50 ohm
.param quadrant0=1 env_static=0 vdd_start={vdd}
.include ../lo_path.spice
.include ../lo_stopped.spice
venv env_source 0 {env_static}
renv env_source env 50

* trim code and rf mode from 50 ohm
.param code3=1 code2=0 code1=0 code0=0
vtrim3 trim3_source 0 {code3 * vdda}
vtrim2 trim2_source 0 {code2 * vdda}
vtrim1 trim1_source 0 {code1 * vdda}
vtrim0 trim0_source 0 {code0 * vdda}
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50
vtest test_en 0 0

* chain
xquad lo_p lo_n env up_p up_n vssa upmixer
xbias trim3 trim2 trim1 trim0 tap_cs tap_cd lift_bias vdda vssa trim_bias
xdut up_p up_n tap_cs tap_cd lift_bias out d2s_supply vssa d2s
xtap out test_out test_en vdda vssa test_tap
xdriver out rf_out vdda vssa driver
rload rf_out 0 50

.control
set num_threads=1

* current at env 0
op
let d2s_ma = 1000 * i(vmeter_d2s)
print d2s_ma

* headroom at the full-level static points
* Each point checks that the quad is held the right way, so a failed operating point stops the run instead of
* leaving the last point's device values in place.
alterparam env_static=0.5
reset
op
if v(up_p) - v(up_n) < 0.3
  echo quadrant 0 static point missing
  quit 1
end
let cs_margin_0 = @m.xdut.xcs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcs.msky130_fd_pr__nfet_01v8[vdsat]
let cd_margin_0 = @m.xdut.xcd.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcd.msky130_fd_pr__nfet_01v8[vdsat]
alterparam quadrant0=0
reset
op
if v(up_n) - v(up_p) < 0.3
  echo quadrant 2 static point missing
  quit 1
end
let cs_margin_2 = @m.xdut.xcs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcs.msky130_fd_pr__nfet_01v8[vdsat]
let cd_margin_2 = @m.xdut.xcd.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcd.msky130_fd_pr__nfet_01v8[vdsat]
let lift_margin_v = abs(@m.xdut.xlift.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlift.msky130_fd_pr__pfet_01v8[vdsat])
let cs_margin_0 = op2.cs_margin_0
let cd_margin_0 = op2.cd_margin_0
compose margins values $&cs_margin_0 $&cd_margin_0 $&cs_margin_2 $&cd_margin_2
let static_margin_v = vecmin(margins)
print cs_margin_0 cd_margin_0 cs_margin_2 cd_margin_2 static_margin_v lift_margin_v

* current at the end codes, env 0
alterparam env_static=0
alterparam quadrant0=1
alterparam code3=0
reset
op
let d2s_0_ma = 1000 * i(vmeter_d2s)
alterparam code3=1
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
op
let d2s_15_ma = 1000 * i(vmeter_d2s)
let d2s_0_ma = op4.d2s_0_ma
print d2s_0_ma d2s_15_ma
.endc
.end
