trilevel_tx chain: seeded three-level stream, phase rotating at 10 MHz, trim 8

* cells
.include ../cells/trilevel_tx.spice
.include ../cells/sequencer_pins.spice
.include ../cells/sequencer_cosim.spice

* sources
.param rate = 10e6 phase = 0
.include supplies.spice
.include lo.spice
.include baseband.spice
.include signals.spice
.include env_stream.spice
vtrim3 trim3 0 {vdda}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtest test_en 0 0

* control
.control
set num_threads=1
save v(rf_out) i(vsupply) i(vsupplya) v(supply) v(supplya) v(env_source) v(xdut.ph_ip) v(xdut.ph_in) v(xdut.ph_qp) v(xdut.ph_qn) v(vdda) v(xdut.xdriver.drain) v(xdut.xdriver.cascode) v(xdut.xdriver.gate) v(vdd) v(xdut.run) v(xdut.force_n) v(xdut.sel_ip) v(xdut.sel_in) v(xdut.sel_qp) v(xdut.sel_qn)
tran 2p 62.004n 0 8p
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(rf_out) i(vsupply) i(vsupplya) v(supply) v(supplya) v(env_source) v(xdut.ph_ip) v(xdut.ph_in) v(xdut.ph_qp) v(xdut.ph_qn) v(vdda) v(xdut.xdriver.drain) v(xdut.xdriver.cascode) v(xdut.xdriver.gate) v(vdd) v(xdut.run) v(xdut.force_n) v(xdut.sel_ip) v(xdut.sel_in) v(xdut.sel_qp) v(xdut.sel_qn)
.endc
