d2s with its upmixer, trim_bias, test_tap and driver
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

* lo, 40 ps edges from the limiter's output impedance
.param lo_static=0
vlo_p lo_p_source 0 dc {lo_static * vdd} pulse(0 {vdd} 0 40p 40p 152p 384.6p)
vlo_n lo_n_source 0 dc {(1 - lo_static) * vdd} pulse({vdd} 0 0 40p 40p 152p 384.6p)
rlo_p lo_p_source lo_p 10
rlo_n lo_n_source lo_n 10

* envelope 0, 0.25, 0.5 V from 50 ohm
venv env_source 0 dc 0 ac 1 pwl(0 0 8n 0 8.1n 0.25 16n 0.25 16.1n 0.5)
renv env_source env 50

* trim code from 50 ohm, rf mode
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
xdut up_p up_n tap_cs tap_cd lift_bias out vdda vssa d2s
xtap out test_out test_en vdda vssa test_tap
xdriver out rf_out vdda vssa driver
rload rf_out 0 50
cpad rf_out 0 0.2p

.control
set num_threads=1

* divider ratios and path gains, quad held on the cd side
op
ac lin 3 1e3 2.6e9
let ratio_cd_dc = mag(v(xdut.gate_cd)[0] / v(up_n)[0])
let ratio_cd_rf = mag(v(xdut.gate_cd)[2] / v(up_n)[2])
let gain_cd_dc = mag(v(out)[0] / v(up_n)[0])
let gain_cd_rf = mag(v(out)[2] / v(up_n)[2])

* same, quad held on the cs side
alterparam lo_static=1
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
alterparam lo_static=0

* levels and a/b at codes 0, 8 and 15
foreach code 0 8 15
  if $code = 0
    alterparam code3=0
    alterparam code2=0
    alterparam code1=0
    alterparam code0=0
  end
  if $code = 8
    alterparam code3=1
  end
  if $code = 15
    alterparam code2=1
    alterparam code1=1
    alterparam code0=1
  end
  reset
  tran 1p 24n 0 2p
  linearize out
  let omega = 2 * pi / 384.6p
  let out_cos = v(out) * cos(omega * time)
  let out_sin = v(out) * sin(omega * time)
  let cos_0 = mean(out_cos[3000,8000])
  let sin_0 = mean(out_sin[3000,8000])
  let cos_1 = mean(out_cos[11000,16000])
  let sin_1 = mean(out_sin[11000,16000])
  let cos_2 = mean(out_cos[19000,24000])
  let sin_2 = mean(out_sin[19000,24000])
  let upper = sqrt((cos_2 - cos_1)^2 + (sin_2 - sin_1)^2)
  let lower = sqrt((cos_1 - cos_0)^2 + (sin_1 - sin_0)^2)
  let ab_code_$code = upper / lower
  let out_full_v_$code = 2 * sqrt(cos_2^2 + sin_2^2)
  print ab_code_$code out_full_v_$code
  destroy all
end
.endc
.end
