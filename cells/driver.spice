.subckt driver in rf_out vdda vssa

* constant-gm reference
xreference bias bias vssa vssa sky130_fd_pr__nfet_01v8 w=4.7 l=0.3 ad=1.36 as=1.36 pd=9.98 ps=9.98  $ 1/64 of the main device at its current density, so its gm tracks 1/r
vprobe_reference bias bias_wide 0  $ loop probe, 0 V and 0 A in operation
iprobe_reference vssa bias_wide 0
xwide_a mirror bias_wide degenerate vssa sky130_fd_pr__nfet_01v8 w=4.7 l=0.3 ad=1.36 as=1.36 pd=9.98 ps=9.98  $ four units, k = 4
xwide_b mirror bias_wide degenerate vssa sky130_fd_pr__nfet_01v8 w=4.7 l=0.3 ad=1.36 as=1.36 pd=9.98 ps=9.98
xwide_c mirror bias_wide degenerate vssa sky130_fd_pr__nfet_01v8 w=4.7 l=0.3 ad=1.36 as=1.36 pd=9.98 ps=9.98
xwide_d mirror bias_wide degenerate vssa sky130_fd_pr__nfet_01v8 w=4.7 l=0.3 ad=1.36 as=1.36 pd=9.98 ps=9.98
xdegenerate degenerate vssa vssa sky130_fd_pr__res_high_po w=1.41 l=1.56  $ about 0.59 kohm, 0.21 mA a branch at tt
xpdiode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ wide, so the k branch keeps vds at ss_cold
xpfeed bias mirror vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcbias bias vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF; more slows the loop's start

* reference start-up
xwake_load wake vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, about 10 uA once started
xwake_sense wake bias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turns the kick off once bias passes threshold
xkick mirror wake vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output leg
* Take the gate feed from a leg of its own, so charging the coil return never loads the reference loop, which
* stalled for 20 ns near its start point when it carried that load.
xpout bias_out mirror vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58  $ four copies of the reference branch, so bias_out is stiff enough to hold the gate against the d2s's dc moves
xnout bias_out bias_out vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 1/11.25 of the main device at four times the leg current: 10.4 mA in the stage at tt

* output leg boost while the timer runs
xpboost_switch boost_p boost_p_gate vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpboost bias_out mirror boost_p vdda sky130_fd_pr__pfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58  $ about 1 mA into the gate feed, as much again as the leg
xnboost bias_out bias_out boost_n vssa sky130_fd_pr__nfet_01v8 w=34 l=0.3 ad=9.86 as=9.86 pd=68.58 ps=68.58  $ the boost's density with its switch's drop, so bias_out holds its level
xnboost_switch boost_n boost_n_gate vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up timer
* Open the pfet switch one inverter before the nfet switch: the other order dumped the boost current into the
* plain leg and kicked bias_out 0.3 V high at ss_hot.
xtimer_charge vdda timer vssa sky130_fd_pr__res_high_po w=0.35 l=36  $ 33 kohm into 1 pF, boost ends near 25 ns at tt and 35 ns at ss_hot
xtimer_cap timer vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xstarting starting timer vdda vssa driver_inverter
xboost_p_gate boost_p_gate starting vdda vssa driver_inverter
xboost_n_gate boost_n_gate boost_p_gate vdda vssa driver_inverter

* gate feed
* Keep the gate's dc return near 0.3 kohm in all: the 3 pF blocking capacitor passes the d2s's dc moves to the gate,
* and the gate's offset is about this resistance times 3 pF times their slope.
xriso bias_out coil_return vssa sky130_fd_pr__res_high_po w=5.73 l=1.3  $ about 150 ohm
xcreturn coil_return vssa sky130_fd_pr__cap_mim_m3_1 w=63.5 l=63.5  $ 8 pF, the coil's ac ground: 4 pF left a quarter of the gate's carrier on the return, lost in the 150 ohm
lgate coil_return gate_coil 3.9n  $ centres the gate tank on the carrier with cgs and the feed's share of the blocking capacitor
rgate gate_coil gate 7.96  $ q 8 at 2.6 GHz
xrfeed in feed vssa sky130_fd_pr__res_high_po w=12.7 l=0.5  $ about 46 ohm, loads the gate tank to q 1.3 so envelope steps do not ring; the d2s's 15 to 25 ohm is the smaller share
xcin feed gate sky130_fd_pr__cap_mim_m3_1 w=38 l=38  $ about 3 pF, 20 ohm at the carrier

* stage
xmain cascode gate vssa vssa sky130_fd_pr__nfet_01v8 w=450 l=0.3 ad=130.5 as=130.5 pd=900.58 ps=900.58  $ 23 uA/um: more gm per mA than 300 um at 14 mA, and the gain change stays under 0.13 dB at ff_cold; l=0.3 so it and the reference follow square law alike
xcascode drain vdda cascode vssa sky130_fd_pr__nfet_01v8 w=336 l=0.15 ad=97.4 as=97.4 pd=672.58 ps=672.58  $ wide, so its vgs at the current peak leaves the main device out of triode: op1db 3.7 dBm at ss_hot against 2.9 at 224 um

* load
lfeed vdda feed_loss 3n  $ large reactance, so the feed coil's own loss (q 8, about 390 ohm in parallel) takes little of the drain power
rfeed feed_loss drain 6.13
xctank drain vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ with the cascode drain and the series branch, centres the load near 2.65 GHz
lseries drain series_loss 3.5n  $ steps 50 ohm up to about 70 ohm, so the drain swings 1.35 times the load; passband 1.7 to 3.4 GHz
rseries series_loss series 7.15
xcblock series rf_out sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends

.subckt driver_inverter out in vdda vssa
xn out in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static timer logic, minimum width
xp out in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
