.subckt limiter pm_p pm_n lo_p lo_n vdd vss

* The gain stages are nfets with res_high_po loads, not CMOS inverters. At ss, 1.62 V and -40 C the two
* thresholds add up to more than vdd, so a self-biased inverter idles near 10 uA with a gain under 1 at 2.6 GHz.
* Each stage takes the other side's output through a cross resistor so that a static differential input
* saturates the chain while level-shift and threshold offsets, which are common mode, do not.

* level shift
xlift_p vdd gate1_p vss sky130_fd_pr__res_high_po w=0.35 l=30.19  $ 31 kohm: input near the nfet Vgs with pm at 0.3 V
xlift_n vdd gate1_n vss sky130_fd_pr__res_high_po w=0.35 l=30.19

* gain stages
* Five stages, because the modulator gives the limiter about 80 mV peak to peak at ss_cold, less than half of
* tt's; with four the self-biased stage saw under half of vdd there and the taper dropped cycles.
xstage1_p pm_p gate1_p out1_p out1_n vdd vss limiter_gain bypass=7
xstage1_n pm_n gate1_n out1_n out1_p vdd vss limiter_gain bypass=7
xstage2_p out1_p gate2_p out2_p out2_n vdd vss limiter_gain
xstage2_n out1_n gate2_n out2_n out2_p vdd vss limiter_gain
xstage3_p out2_p gate3_p out3_p out3_n vdd vss limiter_gain
xstage3_n out2_n gate3_n out3_n out3_p vdd vss limiter_gain
xstage4_p out3_p gate4_p out4_p out4_n vdd vss limiter_gain
xstage4_n out3_n gate4_n out4_n out4_p vdd vss limiter_gain
xstage5_p out4_p gate5_p out5_p out5_n vdd vss limiter_gain width=5 fingers=2 load=7.48
xstage5_n out4_n gate5_n out5_n out5_p vdd vss limiter_gain width=5 fingers=2 load=7.48

* self-biased inverters
xstage6_p out5_p gate6_p cmos_p cmos_n vdd vss limiter_cmos
xstage6_n out5_n gate6_n cmos_n cmos_p vdd vss limiter_cmos

* tapers to lo_p and lo_n
xtaper_p cmos_p taper_p lo_p vdd vss limiter_taper
xtaper_n cmos_n taper_n lo_n vdd vss limiter_taper

* cross-coupled pair
xnx_p taper_n taper_p vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3/7 against the 12/30 taper: holds the pair complementary without slowing it
xpx_p taper_n taper_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
xnx_n taper_p taper_n vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpx_n taper_p taper_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 ad=1.015 as=1.015 pd=7.58 ps=7.58

* decoupling
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF keeps the 1 nH feed out of the edges
.ends

.subckt limiter_gain previous gate out cross vdd vss bypass=6 width=6 fingers=1 load=13.12
xseries previous gate vss sky130_fd_pr__res_high_po w=0.35 l=19.14  $ 20 kohm: DC gain from the input common mode about -1 with the feedback resistor
xbypass previous gate sky130_fd_pr__cap_mim_m3_1 w={bypass} l={bypass}  $ 75 fF, about twice the next gate node; 0.1 pF at the modulator
xn out gate vss vss sky130_fd_pr__nfet_01v8 w={width} l=0.15 m={fingers} ad={0.29*width} as={0.29*width} pd={2*width+0.58} ps={2*width+0.58}  $ 6 um: 0.27 mA at tt, about 45 uA/um and gm/ID 7; the last stage 10 um for faster edges
xload vdd out vss sky130_fd_pr__res_high_po w=1.41 l={load}  $ 3.3 kohm: gain about 2 at 2.6 GHz into the next stage at ss_hot, 3 at tt
xfeedback out return vss sky130_fd_pr__res_high_po w=0.35 l=19.14  $ 20 kohm, equal to the series resistor
vprobe return gate 0  $ stability probe, 0 V and 0 A in operation
iprobe vss gate 0
xcross cross gate vss sky130_fd_pr__res_high_po w=0.35 l=24.16  $ 25 kohm: differential DC gain near open loop, common mode about 0.6
.ends

.subckt limiter_cmos previous gate out cross vdd vss
xseries previous gate vss sky130_fd_pr__res_high_po w=0.35 l=39.24  $ 40 kohm: DC gain about 0.3 into the CMOS stage
xbypass previous gate sky130_fd_pr__cap_mim_m3_1 w=9 l=9  $ 0.16 pF: at 5 um the gate saw under half of the stage's swing at ss_cold
xn out gate vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp out gate vdd vdd sky130_fd_pr__pfet_01v8 w=5.333 l=0.15 m=3 ad=1.5466 as=1.5466 pd=11.246 ps=11.246  $ four times the nfet: trip near vdd/2 centres the duty cycle
xfeedback out return vss sky130_fd_pr__res_high_po w=0.35 l=19.14
vprobe return gate 0
iprobe vss gate 0
xcross cross gate vss sky130_fd_pr__res_high_po w=0.35 l=24.16
.ends

.subckt limiter_taper in taper out vdd vss
xn1 first in vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper about 3 a stage
xp1 first in vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 taper first vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2 taper first vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3 out taper vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 30/72 into the 140 um quad's gates and wire: 0.94 of vdd at ss_cold, where 24/56 gave 0.86
xp3 out taper vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 m=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
