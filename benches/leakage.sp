trilevel_tx leakage: carrier at zero envelope against full level, static phase

* cells
.include ../cells/trilevel_tx.spice
.include ../cells/sequencer_pins.spice
.include ../cells/sequencer_held.spice

* sources
.param rate = 0 phase = 0.3
.include supplies.spice
.include lo.spice
.include baseband.spice
.include signals.spice
venv env_source 0 pwl(0 0 14.002n 0 14.102n 0.5)
vtrim3 trim3 0 {vdda}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtest test_en 0 0

* control
.control
set num_threads=1
save v(rf_out) v(xdut.tap_cs) v(xdut.tap_cd) v(xdut.lift_bias) v(xdut.xd2s.gate_cd) v(xdut.xdriver.bias_out)
tran 2p 24.004n 0 8p
set wr_singlescale
set wr_vecnames
wrdata leakage.txt v(rf_out) v(xdut.tap_cs) v(xdut.tap_cd) v(xdut.lift_bias) v(xdut.xd2s.gate_cd) v(xdut.xdriver.bias_out)
.endc
