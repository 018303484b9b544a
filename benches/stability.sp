limiter loop stability by tian probes
.include ../cells/phase_modulator.spice
.include ../cells/limiter.spice
.include ../cells/upmixer.spice

* supplies through the package, with the lo domain's decoupling and damping
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd_limiter 1n
xdecouple vdd_limiter vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdd_limiter damp vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vss 0 0

* modulator in quadrant 0 with the baseband at its common mode
vgate_on gate_on 0 {vdd}
rgate_on gate_on ph_on 50
rgate_off vss ph_off 50
vbaseband baseband 0 0.3
rbip baseband bb_i_p 50
rbin baseband bb_i_n 50
rbqp baseband bb_q_p 50
rbqn baseband bb_q_n 50
xmodulator ph_on ph_off ph_off ph_on bb_i_p bb_i_n bb_q_p bb_q_n pm_p pm_n vss phase_modulator

* device under test
xdut pm_p pm_n lo_p lo_n vdd_limiter vss limiter
cwire_p lo_p vss 30f
cwire_n lo_n vss 30f
venv env_source 0 0.5
renv env_source env 50
xmixer lo_p lo_n env up_p up_n vss upmixer
* d2s input dividers, about 0.4 pF a side
xdivider_p up_p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xdivider_n up_n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.control
set num_threads=1
* ngspice reads $loop$vprobe as one variable name, so the suffixes are variables of their own
set vprobe = .vprobe
set iprobe = .iprobe
set return = .return
foreach loop 1_p 1_n 2_p 2_n 3_p 3_n 4_p 4_n 5_p 5_n 6_p 6_n
  alter v.xdut.xstage$loop$vprobe acmag = 1
  ac dec 40 1meg 100g
  let ratio = -v(xdut.xstage$loop$return) / v(xdut.gate$loop)
  set voltage_plot = $curplot
  alter v.xdut.xstage$loop$vprobe acmag = 0
  alter i.xdut.xstage$loop$iprobe acmag = 1
  ac dec 40 1meg 100g
  alter i.xdut.xstage$loop$iprobe acmag = 0
  let current = i(v.xdut.xstage$loop$vprobe)
  let tv = {$voltage_plot}.ratio
  let ti = -current / (1 + current)
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  meas ac crossover when gain_db=0 fall=1
  meas ac crossover_phase find phase_deg at=crossover
  let limiter_pm_deg = 180 + crossover_phase
  print limiter_pm_deg
end
.endc
.end
