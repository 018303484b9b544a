current_design sequencer

# test-mode step clock
# Constrain lo_i_p at the tester's fastest step that the datasheet allows, 8 ns apart with 4 ns high. At 2 ns with
# 0.4 ns high the slow corner missed by 2 ns, because force_n is decoded from the step and taken on the falling
# edge, half a period after the step changes. In RF mode
# lo_i_p runs at 2.6 GHz, but test_en low holds the gate's latch cleared and every register reset, so only the
# latch gate and the clock gate see that rate and no register path is timed at it. Keep the period a number on
# this line, where the flow's synthesis reads it.
create_clock -name lo_step -period 8.0 -waveform {0 4.0} [get_ports lo_i_p]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# gated step clock
# Synthesis builds the clock gate as a NAND of lo_i_p and the latch, then an inverter. Find the NAND as the one
# load of the latch, and put a combinational generated clock on its output, so that the step registers take
# their clock from lo_i_p through the gate and never through the latch.
set gate_latch [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dl*"]
if {[llength $gate_latch] != 1} {
  error "expected one clock-gate latch, found [llength $gate_latch]"
}
set enable_loads [get_pins -of_objects [get_nets -of_objects [get_pins -of_objects $gate_latch -filter "direction == output"]] \
                      -filter "direction == input"]
if {[llength $enable_loads] != 1} {
  error "expected the clock-gate latch to drive one pin, found [llength $enable_loads]"
}
set gate_output [get_pins -of_objects [get_cells -of_objects $enable_loads] -filter "direction == output"]
create_generated_clock -name step_gate -source [get_ports lo_i_p] -master_clock lo_step -combinational \
    -divide_by 1 -invert $gate_output

# test enable
# test_en is the registers' asynchronous reset and the latch's clear. The tester raises it with lo_i_p stopped,
# and the latch then waits for lo_i_p low before it opens the gate, so neither edge of test_en meets a step edge.
set_input_delay 0 -clock lo_step [get_ports test_en]
set_false_path -from [get_ports test_en]

# outputs
# run, force_n and sel set the LO path's static state, which the tester reads long after each step. Bound them to
# settle inside the step with a small margin for the LO buffer's gates.
set_output_delay -max 0.2 -clock lo_step [all_outputs]
set_output_delay -min 0 -clock lo_step [all_outputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
