trilevel_tx settling: all six envelope steps at 522.24 MHz, static phase

* cells
.include ../cells/trilevel_tx.spice
.include ../cells/sequencer_pins.spice
.include ../cells/sequencer_held.spice

* sources
.param rate = 0 phase = 0.3
.param symbol = {1 / 522.24e6}
.include supplies.spice
.include lo.spice
.include baseband.spice
.include signals.spice
* levels 0, 0.25 and 0.5 held for the targets, then one symbol each of 0.25 0 0.5 0 0.25 0.5 from 43 ns
.param hold = 14n
.param start = {14n + 2 * hold + 1n}
venv env_source 0 pwl(0 0 {14n - 50p} 0 {14n + 50p} 0.25 {14n + hold - 50p} 0.25 {14n + hold + 50p} 0.5
+ {start - 50p} 0.5 {start + 50p} 0.25
+ {start + symbol - 50p} 0.25 {start + symbol + 50p} 0
+ {start + 2 * symbol - 50p} 0 {start + 2 * symbol + 50p} 0.5
+ {start + 3 * symbol - 50p} 0.5 {start + 3 * symbol + 50p} 0
+ {start + 4 * symbol - 50p} 0 {start + 4 * symbol + 50p} 0.25
+ {start + 5 * symbol - 50p} 0.25 {start + 5 * symbol + 50p} 0.5)
vtrim3 trim3 0 {vdda}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtest test_en 0 0

* control
.control
set num_threads=1
save v(rf_out) v(xdut.tap_cs) v(xdut.tap_cd) v(xdut.lift_bias) v(xdut.xd2s.gate_cd) v(xdut.xdriver.bias_out)
tran 2p 57.002n 0 4p
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(rf_out) v(xdut.tap_cs) v(xdut.tap_cd) v(xdut.lift_bias) v(xdut.xd2s.gate_cd) v(xdut.xdriver.bias_out)
.endc
