.subckt upmixer lo_p lo_n env up_p up_n vssa

* env side
xe1 up_p lo_p env vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=28 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 140 um: 17.6 ohm at 0.5 V at ss_hot, half the gate charge of 260 um, which the power row needs
xe2 up_n lo_n env vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=28 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dummy side
xd1 up_p lo_n dummy vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=28 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as the env side, so both outputs take equal gate charge
xd2 up_n lo_p dummy vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=28 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr1 dummy vssa vssa sky130_fd_pr__res_high_po w=5.73 l=2.24 m=4  $ 50 ohm, the env source's impedance, for LO cancellation
.ends
