.subckt trim_bias trim3 trim2 trim1 trim0 tap_cs tap_cd lift_bias vdda vssa

* bit drivers
xbit0 trim0 bit0 bit0_n vdda vssa trim_bit
xbit1 trim1 bit1 bit1_n vdda vssa trim_bit
xbit2 trim2 bit2 bit2_n vdda vssa trim_bit
xbit3 trim3 bit3 bit3_n vdda vssa trim_bit

* constant-gm reference
xcore bias bias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=0.5 so the pair follows square law
xwide_a mirror bias degenerate vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units, k = 4
xwide_b mirror bias degenerate vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide_c mirror bias degenerate vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide_d mirror bias degenerate vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdegenerate degenerate vssa vssa sky130_fd_pr__res_high_po w=1 l=10  $ about 3.6 kohm, 29 uA a branch at tt
xpdiode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ l=0.5 keeps the mirror node near 0.7 pF, so the loop settles in a few ns
vprobe_reference mirror feed_gate 0  $ stability probe, 0 V and 0 A in operation
iprobe_reference vssa feed_gate 0
xpfeed_core bias feed_gate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
xwake_load wake vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ a few uA, far below the sense device once the core runs
xcwake wake vdda sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ wake follows the supply ramp, so the kicks act from the first ns
xwake_sense wake bias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick mirror wake vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xkick_lift lift_bias wake vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ the lift node carries the d2s lift gate, too slow for the diode alone
xkick_replica vdda wake rtop vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ brings rtop to about one vgs below wake, near its final level

* threshold share
* The replica current is a vgs/r current: the core's current less the diode's, which leaves the resistor's. It spreads
* less over corners than the constant-gm current (ss_cold 0.63 of tt).
xpthreshold threshold mirror vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnthreshold threshold threshold vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.45 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ nine times the area of a 0.42/0.15 diode, whose mismatch spread the d2s current from 0.7 to 6.9 mA
xrthreshold threshold vssa vssa sky130_fd_pr__res_high_po w=0.35 l=56

* replica current
xpreference rtop mirror vdda vdda sky130_fd_pr__pfet_01v8 w=84 l=0.5 ad=24.36 as=24.36 pd=168.58 ps=168.58  $ four core currents
xnsubtract rtop threshold vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.45 m=4 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ less four diode currents, about 61 uA into the stack
xcrtop rtop vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ dominant pole of the replica loop

* replica stack
* A copy of the d2s stack at 1/60, the cs and cd gates from copies of the d2s dividers, so its middle node sits at the
* d2s output and the d2s current is 60 times the replica current at every corner.
xreplica_cd rtop gate_cd_replica middle vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58  $ w of 7 um or more, the d2s devices' model bin
xreplica_cs middle gate_replica vssa vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58
vprobe_replica rtop shift_gate 0  $ stability probe, 0 V and 0 A in operation
iprobe_replica vssa shift_gate 0

* string
xshift vdda shift_gate tap15 vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low density, so rtop stays below vdda less the feed's saturation at ss_hot
xpsink sink_gate mirror vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnsink_diode sink_gate sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnsink tap0 sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58  $ 40 uA at low density, saturated with tap0 at 0.2 V
xs0 tap1 tap0 vssa sky130_fd_pr__res_high_po w=5 l=0.5  $ about 96 ohm, 4 mV a step at 40 uA, so a step moves the d2s current about 4% and rf a/b at ss_hot about 0.003
xs1 tap2 tap1 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs2 tap3 tap2 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs3 tap4 tap3 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs4 tap5 tap4 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs5 tap6 tap5 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs6 tap7 tap6 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs7 tap8 tap7 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs8 tap9 tap8 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs9 tap10 tap9 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs10 tap11 tap10 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs11 tap12 tap11 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs12 tap13 tap12 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs13 tap14 tap13 vssa sky130_fd_pr__res_high_po w=5 l=0.5
xs14 tap15 tap14 vssa sky130_fd_pr__res_high_po w=5 l=0.5

* follower bias
xnfollower follower_bias bias vssa vssa sky130_fd_pr__nfet_01v8 w=10.2 l=0.5 ad=2.96 as=2.96 pd=21.98 ps=21.98  $ 170 uA at tt, so the follower node settles in a few ns after power-up
xpfollower follower_bias follower_bias vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58

* lift bias
* The lift current is 1.35 core currents less one threshold diode current, which is about 1.2 times higher at ss_hot
* than at ss_cold against 1.7 for the core alone, so the cd gate's base sits in the same window at both.
xpshare share mirror vdda vdda sky130_fd_pr__pfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xnshare_subtract share threshold vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.45 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ a copy of the threshold diode
xnshare share share vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ about 24 uA
xnlift lift_bias share vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as much as the d2s lift, so the lift node settles faster after power-up
xplift lift_bias lift_bias vdda vdda sky130_fd_pr__pfet_01v8 w=520 l=1 ad=150.8 as=150.8 pd=1040.58 ps=1040.58  $ the lift's density, a quarter of the follower sources'

* replica gates
xsource_replica replica_tap follower_bias vdda vdda sky130_fd_pr__pfet_01v8 w=14.4 l=0.5 ad=4.18 as=4.18 pd=29.38 ps=29.38  $ 1/5 of the cs source
xfollow_replica vssa tap8 replica_tap replica_tap sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1/5 of the cs follower
xrupper0 replica_tap rupper_1 vssa sky130_fd_pr__res_high_po w=0.69 l=6
xrupper1 rupper_1 rupper_2 vssa sky130_fd_pr__res_high_po w=0.69 l=6
xrupper2 rupper_2 rupper_3 vssa sky130_fd_pr__res_high_po w=0.69 l=6
xrupper3 rupper_3 rupper_4 vssa sky130_fd_pr__res_high_po w=0.69 l=6
xrupper4 rupper_4 gate_replica vssa sky130_fd_pr__res_high_po w=0.69 l=6
xrlower0 gate_replica rlower_1 vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrlower1 rlower_1 rlower_2 vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrlower2 rlower_2 rlower_3 vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrlower3 rlower_3 rlower_4 vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrlower4 rlower_4 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrcd_upper0 tap_cd rcd_upper_1 vssa sky130_fd_pr__res_high_po w=0.69 l=5.3
xrcd_upper1 rcd_upper_1 rcd_upper_2 vssa sky130_fd_pr__res_high_po w=0.69 l=5.3
xrcd_upper2 rcd_upper_2 rcd_upper_3 vssa sky130_fd_pr__res_high_po w=0.69 l=5.3
xrcd_upper3 rcd_upper_3 rcd_upper_4 vssa sky130_fd_pr__res_high_po w=0.69 l=5.3
xrcd_upper4 rcd_upper_4 gate_cd_replica vssa sky130_fd_pr__res_high_po w=0.69 l=5.3
xrcd_lower0 gate_cd_replica rcd_lower_1 vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrcd_lower1 rcd_lower_1 rcd_lower_2 vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrcd_lower2 rcd_lower_2 rcd_lower_3 vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrcd_lower3 rcd_lower_3 rcd_lower_4 vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xrcd_lower4 rcd_lower_4 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=14.2
xlift_replica gate_cd_replica lift_bias vdda vdda sky130_fd_pr__pfet_01v8 w=104 l=1 ad=30.16 as=30.16 pd=208.58 ps=208.58  $ 1/5 of the d2s lift

* followers
xsource_cs tap_cs follower_bias vdda vdda sky130_fd_pr__pfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ 320 uA at tt, of which the cs divider takes about 100 uA
xfollow_cs vssa selected tap_cs tap_cs sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsource_cd tap_cd follower_bias vdda vdda sky130_fd_pr__pfet_01v8 w=72 l=0.5 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ 320 uA at tt: after power-up tap_cd and the cd gate rise on this and the lift alone until the follower takes hold
xfollow_cd vssa tap8 tap_cd tap_cd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ also sinks the lift current that returns through the cd divider

* decoupling
xccs tap_cs vssa sky130_fd_pr__cap_mim_m3_1 w=21 l=21  $ 0.9 pF, against the divider's 3 kohm it holds the tap at 2.6 GHz
xccd tap_cd vssa sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* tree
* nfet pass gates only: the taps sit at 0.2 to 0.4 V, and pfet junctions to vdda lifted the string at power-up.
xl0_0an tap0 bit0_n level1_0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_0bn tap1 bit0 level1_0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_1an tap2 bit0_n level1_1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_1bn tap3 bit0 level1_1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_2an tap4 bit0_n level1_2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_2bn tap5 bit0 level1_2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_3an tap6 bit0_n level1_3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_3bn tap7 bit0 level1_3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_4an tap8 bit0_n level1_4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_4bn tap9 bit0 level1_4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_5an tap10 bit0_n level1_5 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_5bn tap11 bit0 level1_5 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_6an tap12 bit0_n level1_6 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_6bn tap13 bit0 level1_6 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_7an tap14 bit0_n level1_7 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl0_7bn tap15 bit0 level1_7 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_0an level1_0 bit1_n level2_0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_0bn level1_1 bit1 level2_0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_1an level1_2 bit1_n level2_1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_1bn level1_3 bit1 level2_1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_2an level1_4 bit1_n level2_2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_2bn level1_5 bit1 level2_2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_3an level1_6 bit1_n level2_3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1_3bn level1_7 bit1 level2_3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_0an level2_0 bit2_n level3_0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_0bn level2_1 bit2 level3_0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_1an level2_2 bit2_n level3_1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2_1bn level2_3 bit2 level3_1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3_0an level3_0 bit3_n selected vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3_0bn level3_1 bit3 selected vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt trim_bit trim bit bit_n vdda vssa
xinvert_n bit_n trim vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static, small
xinvert_p bit_n trim vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n bit bit_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_p bit bit_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
