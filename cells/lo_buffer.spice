.subckt lo_buffer lo_i_p lo_i_n lo_q_p lo_q_n run force_n sel_ip sel_in sel_qp sel_qn ph_ip ph_in ph_qp ph_qn vdd vss

* force
xforce_n force force_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum width
xforce_p force force_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* lo enable, run and force_n
xlo_enable_n1 lo_enable_b run lo_enable_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ static, stack of two
xlo_enable_n2 lo_enable_s force_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlo_enable_p1 lo_enable_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlo_enable_p2 lo_enable_b force_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlo_enable_inv_n lo_enable lo_enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ four 6 um gates, about 30 fF
xlo_enable_inv_p lo_enable lo_enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* select enable, not run and force_n
xselect_enable_n1 select_enable run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum width
xselect_enable_n2 select_enable force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselect_enable_p1 select_enable run select_enable_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of two
xselect_enable_p2 select_enable_s force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_enable_inv_n select_enable_b select_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xselect_enable_inv_p select_enable_b select_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* i pair
xip lo_i_p sel_ip lo_enable lo_enable_b select_enable select_enable_b force x_in x_ip ph_ip vdd vss lo_buffer_chain
xin lo_i_n sel_in lo_enable lo_enable_b select_enable select_enable_b force x_ip x_in ph_in vdd vss lo_buffer_chain

* q pair
xqp lo_q_p sel_qp lo_enable lo_enable_b select_enable select_enable_b force x_qn x_qp ph_qp vdd vss lo_buffer_chain
xqn lo_q_n sel_qn lo_enable lo_enable_b select_enable select_enable_b force x_qp x_qn ph_qn vdd vss lo_buffer_chain
.ends

* x low is exclusive within a pair, because the interlock nand pulls x low only while its partner's x is high, so ph
* high is exclusive too. The nand drives a 1 um inverter and its partner alone, which keeps its own delay short, and
* five inverters taper it up to the switch gates.
.subckt lo_buffer_chain lo sel lo_enable lo_enable_b select_enable select_enable_b force x_other x ph vdd vss

* input mux
xlo_n lo lo_enable in vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 200 ohm beside the 50 ohm pin
xlo_p lo lo_enable_b in vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsel_n sel select_enable in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static, minimum width
xsel_p sel select_enable_b in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xforce in force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ both gates are open under the force

* interlock nand
xnand_n1 x x_other nand_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ partner on top, it arrives last; wider loads the partner's x
xnand_n2 nand_s in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ settled when the partner rises, so wider only speeds the stack
xnand_p1 x x_other vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds x while both inputs are high; it fights the interlock
xnand_p2 x in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ x rises here and releases the partner

* taper
xt1_n t1 x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, so the nand sees little beside its partner
xt1_p t1 x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt2_n t2 t1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper about 2 while the edges are slow
xt2_p t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt3_n t3 t2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt3_p t3 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xt4_n t4 t3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ taper 2.1, held there by the current budget
xt4_p t4 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt5_n ph t4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ sets the gap: each um adds about 1.2 ps at ff_cold and 2 ps at ss_cold
xt5_p ph t4 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ fan-out 3 into about 200 fF of switch gates, wire and drains
.ends
