.param period = {1 / 2.6e9}

* lo from 50 ohm, lo_q lagging lo_i
* Shape each pin as tanh of a sine, 32 ps from 10% to 90% as a 40 ps trapezoid: a pulse source's corners are
* breakpoints, sixteen a carrier period, and each one cuts the step and the integration order.
* Start the wave an eighth of a period in, with lo_i_p and lo_q_n high, so the operating point has a quad switch on
* each side, as running: with every pin low the quad was open, up_p and up_n floated to the D2S gates, and the rf
* biases then moved for 30 to 40 ns at ss_hot and ff_cold.
* Hazard: without breakpoints a run steps on its step cap's grid, and a stop or a source's corner on that grid can leave
* a step under delmin, which aborts the run, so every deck with this LO ends half a step off the grid (14.004 ns, not
* 14) and puts its other sources' corners off it too.
.param sharpness = 4.2
blo_i_p lo_i_p_source 0 v = {vdd} * (0.5 + 0.5 * tanh(sharpness * sin(2 * pi * (time + period / 8) / period)))
blo_i_n lo_i_n_source 0 v = {vdd} * (0.5 + 0.5 * tanh(sharpness * sin(2 * pi * (time + period / 8 - period / 2) / period)))
blo_q_p lo_q_p_source 0 v = {vdd} * (0.5 + 0.5 * tanh(sharpness * sin(2 * pi * (time + period / 8 - period / 4) / period)))
blo_q_n lo_q_n_source 0 v = {vdd} * (0.5 + 0.5 * tanh(sharpness * sin(2 * pi * (time + period / 8 - 3 * period / 4) / period)))
rlo_i_p lo_i_p_source lo_i_p 50
rlo_i_n lo_i_n_source lo_i_n 50
rlo_q_p lo_q_p_source lo_q_p 50
rlo_q_n lo_q_n_source lo_q_n 50
