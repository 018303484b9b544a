d2s current at code 8: operating point of trim_bias, d2s, test_tap and driver at env 0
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

* static quadrant from the limiter's output resistance, envelope 0 from 50 ohm
vlo_p lo_p_source 0 {vdd}
vlo_n lo_n_source 0 0
rlo_p lo_p_source lo_p 10
rlo_n lo_n_source lo_n 10
venv env_source 0 0
renv env_source env 50

* code 8 and rf mode from 50 ohm
vtrim3 trim3_source 0 {vdda}
vtrim_low trim_low 0 0
vtest test_en 0 0
rtrim3 trim3_source trim3 50

* chain
xquad lo_p lo_n env up_p up_n vssa upmixer
xbias trim3 trim_low trim_low trim_low tap_cs tap_cd lift_bias vdda vssa trim_bias
xdut up_p up_n tap_cs tap_cd lift_bias out d2s_supply vssa d2s
xtap out test_out test_en vdda vssa test_tap
xdriver out rf_out vdda vssa driver
rload rf_out 0 50

.control
set num_threads=1
op
let d2s_ma = 1000 * i(vmeter_d2s)
print d2s_ma
.endc
.end
