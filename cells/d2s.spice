.subckt d2s up_p up_n tap_cs tap_cd lift_bias out vdda vssa

* cs divider
xrcs1 up_p gate_cs vssa sky130_fd_pr__res_high_po w=0.69 l=14.2  $ 7.2k, 2R of the 1/3 divider, so the gate settles in about 4 ns after a code change
xrcs2 gate_cs tap_cs vssa sky130_fd_pr__res_high_po w=0.69 l=6  $ 3.3k, R less the tap follower's 0.3k output resistance
xccs1 up_p gate_cs sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3  $ 0.6 pF, a third of the gate node's total at 2.6 GHz
xccs2 gate_cs vssa sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2  $ 0.52 pF, the cs gate with its miller term adds 0.65 pF at 2.6 GHz

* cd divider
xrcd1 up_n gate_cd vssa sky130_fd_pr__res_high_po w=0.69 l=14.2  $ 7.2k, as the cs divider, so the cd gate settles within 1% about 20 ns after power-up
xrcd2 gate_cd tap_cd vssa sky130_fd_pr__res_high_po w=0.69 l=5.3  $ 3.0k, R less the cd tap follower's 0.6k
xccd1 up_n gate_cd sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xccd2 gate_cd vssa sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.74 pF, the bootstrapped cd gate adds only 0.34 pF and the lift drain 0.25 pF; sets the rf ratio to the dc ratio, which the lift's output resistance lowers
xlift gate_cd lift_bias vdda vdda sky130_fd_pr__pfet_01v8 w=520 l=1 ad=150.8 as=150.8 pd=1040.58 ps=1040.58  $ about 180 uA at tt, lifts the cd gate past 2/3 of vdda into the 7.2k divider; at a quarter of the old density it holds its current within 1% down to 0.25 V at ss_hot

* stack
xcd vdda gate_cd out vssa sky130_fd_pr__nfet_01v8 w=450 l=0.15 ad=130.5 as=130.5 pd=900.58 ps=900.58  $ same w and current as cs, so gm matches
xcs out gate_cs vssa vssa sky130_fd_pr__nfet_01v8 w=450 l=0.15 ad=130.5 as=130.5 pd=900.58 ps=900.58  $ 60 times the trim_bias replica, about 4.2 mA at tt; low vdsat for headroom at ss_cold
.ends
