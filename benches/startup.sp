trilevel_tx startup: both supplies ramped from zero with no operating point, inputs running, full level by 50 ns

* cells
.include ../cells/trilevel_tx.spice
.include ../cells/sequencer_pins.spice
.include ../cells/sequencer_held.spice

* supplies ramped in 2 ns through the package
vsupply supply 0 pwl(0 0 2n {vdd})
rfeed supply feed 0.5
lfeed feed vdd 1n
vsupplya supplya 0 pwl(0 0 2n {vdda})
rfeeda supplya feeda 0.5
lfeeda feeda vdda 1n

* sources
.param rate = 0 phase = 0.3
.include lo.spice
.include baseband.spice
.include signals.spice
venv env_source 0 0.5
vtrim3 trim3 0 pwl(0 0 2n {vdda})
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtest test_en 0 0

* control
.control
set num_threads=1
save v(rf_out) v(xdut.lo_p) v(xdut.lo_n)
tran 4p 50.004n 0 8p uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(rf_out) v(xdut.lo_p) v(xdut.lo_n)
.endc
