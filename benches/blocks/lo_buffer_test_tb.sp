lo buffer in test mode under the sequencer
.include ../../cells/phase_modulator.spice
.include ../../cells/lo_buffer.spice
.include ../../cells/sequencer_pins.spice
.include ../../cells/sequencer_cosim.spice

* supply and decoupling
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n
xdecouple vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
xdamp vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=20
xdampcap damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=20
vground vss 0 0

* lo bursts and tester pulses
* Run 5 LO periods, stop with lo_i_p high, raise test_en, then pulse lo_i_p 14 times, 2 ns apart and 0.4 ns
* wide. Then drop test_en, run the LO again, stop it with lo_i_p low and repeat.
vip lo_ip 0 pwl(0.0000n 0 0.0800n 0 0.1200n {vdd} 0.2723n {vdd} 0.3123n 0 0.4646n 0 0.5046n {vdd} 0.6569n {vdd}
+ 0.6969n 0 0.8492n 0 0.8892n {vdd} 1.0415n {vdd} 1.0815n 0 1.2338n 0 1.2738n {vdd} 1.4261n {vdd} 1.4661n 0
+ 1.6184n 0 1.6584n {vdd} 1.8107n {vdd} 1.8507n 0 2.0030n 0 2.0430n {vdd} 2.7300n {vdd} 2.7700n 0 3.4800n 0
+ 3.5200n {vdd} 3.8800n {vdd} 3.9200n 0 5.4800n 0 5.5200n {vdd} 5.8800n {vdd} 5.9200n 0 7.4800n 0 7.5200n {vdd}
+ 7.8800n {vdd} 7.9200n 0 9.4800n 0 9.5200n {vdd} 9.8800n {vdd} 9.9200n 0 11.4800n 0 11.5200n {vdd}
+ 11.8800n {vdd} 11.9200n 0 13.4800n 0 13.5200n {vdd} 13.8800n {vdd} 13.9200n 0 15.4800n 0 15.5200n {vdd}
+ 15.8800n {vdd} 15.9200n 0 17.4800n 0 17.5200n {vdd} 17.8800n {vdd} 17.9200n 0 19.4800n 0 19.5200n {vdd}
+ 19.8800n {vdd} 19.9200n 0 21.4800n 0 21.5200n {vdd} 21.8800n {vdd} 21.9200n 0 23.4800n 0 23.5200n {vdd}
+ 23.8800n {vdd} 23.9200n 0 25.4800n 0 25.5200n {vdd} 25.8800n {vdd} 25.9200n 0 27.4800n 0 27.5200n {vdd}
+ 27.8800n {vdd} 27.9200n 0 29.4800n 0 29.5200n {vdd} 29.8800n {vdd} 29.9200n 0 31.4800n 0 31.5200n {vdd}
+ 31.6723n {vdd} 31.7123n 0 31.8646n 0 31.9046n {vdd} 32.0569n {vdd} 32.0969n 0 32.2492n 0 32.2892n {vdd}
+ 32.4415n {vdd} 32.4815n 0 32.6338n 0 32.6738n {vdd} 32.8261n {vdd} 32.8661n 0 33.0184n 0 33.0584n {vdd}
+ 33.2107n {vdd} 33.2507n 0 33.4030n 0 33.4430n {vdd} 33.5953n {vdd} 33.6353n 0 35.4800n 0 35.5200n {vdd}
+ 35.8800n {vdd} 35.9200n 0 37.4800n 0 37.5200n {vdd} 37.8800n {vdd} 37.9200n 0 39.4800n 0 39.5200n {vdd}
+ 39.8800n {vdd} 39.9200n 0 41.4800n 0 41.5200n {vdd} 41.8800n {vdd} 41.9200n 0 43.4800n 0 43.5200n {vdd}
+ 43.8800n {vdd} 43.9200n 0 45.4800n 0 45.5200n {vdd} 45.8800n {vdd} 45.9200n 0 47.4800n 0 47.5200n {vdd}
+ 47.8800n {vdd} 47.9200n 0 49.4800n 0 49.5200n {vdd} 49.8800n {vdd} 49.9200n 0 51.4800n 0 51.5200n {vdd}
+ 51.8800n {vdd} 51.9200n 0 53.4800n 0 53.5200n {vdd} 53.8800n {vdd} 53.9200n 0 55.4800n 0 55.5200n {vdd}
+ 55.8800n {vdd} 55.9200n 0 57.4800n 0 57.5200n {vdd} 57.8800n {vdd} 57.9200n 0 59.4800n 0 59.5200n {vdd}
+ 59.8800n {vdd} 59.9200n 0 61.4800n 0 61.5200n {vdd} 61.8800n {vdd} 61.9200n 0)
vin lo_in 0 pwl(0.0000n {vdd} 0.0800n {vdd} 0.1200n 0 0.2723n 0 0.3123n {vdd} 0.4646n {vdd} 0.5046n 0 0.6569n 0
+ 0.6969n {vdd} 0.8492n {vdd} 0.8892n 0 1.0415n 0 1.0815n {vdd} 1.2338n {vdd} 1.2738n 0 1.4261n 0 1.4661n {vdd}
+ 1.6184n {vdd} 1.6584n 0 1.8107n 0 1.8507n {vdd} 2.0030n {vdd} 2.0430n 0 31.6723n 0 31.7123n {vdd}
+ 31.8646n {vdd} 31.9046n 0 32.0569n 0 32.0969n {vdd} 32.2492n {vdd} 32.2892n 0 32.4415n 0 32.4815n {vdd}
+ 32.6338n {vdd} 32.6738n 0 32.8261n 0 32.8661n {vdd} 33.0184n {vdd} 33.0584n 0 33.2107n 0 33.2507n {vdd}
+ 33.4030n {vdd} 33.4430n 0 33.5953n 0 33.6353n {vdd})
vqp lo_qp 0 pwl(0.0000n 0 0.1761n 0 0.2162n {vdd} 0.3684n {vdd} 0.4084n 0 0.5607n 0 0.6008n {vdd} 0.7530n {vdd}
+ 0.7930n 0 0.9454n 0 0.9853n {vdd} 1.1377n {vdd} 1.1776n 0 1.3300n 0 1.3700n {vdd} 1.5223n {vdd} 1.5623n 0
+ 1.7146n 0 1.7545n {vdd} 1.9068n {vdd} 1.9468n 0 31.5761n 0 31.6161n {vdd} 31.7684n {vdd} 31.8085n 0
+ 31.9607n 0 32.0008n {vdd} 32.1531n {vdd} 32.1931n 0 32.3453n 0 32.3854n {vdd} 32.5376n {vdd} 32.5777n 0
+ 32.7299n 0 32.7700n {vdd} 32.9222n {vdd} 32.9623n 0 33.1145n 0 33.1546n {vdd} 33.3068n {vdd} 33.3468n 0
+ 33.4991n 0 33.5391n {vdd})
vqn lo_qn 0 pwl(0.0000n {vdd} 0.1761n {vdd} 0.2162n 0 0.3684n 0 0.4084n {vdd} 0.5607n {vdd} 0.6008n 0 0.7530n 0
+ 0.7930n {vdd} 0.9454n {vdd} 0.9853n 0 1.1377n 0 1.1776n {vdd} 1.3300n {vdd} 1.3700n 0 1.5223n 0 1.5623n {vdd}
+ 1.7146n {vdd} 1.7545n 0 1.9068n 0 1.9468n {vdd} 31.5761n {vdd} 31.6161n 0 31.7684n 0 31.8085n {vdd}
+ 31.9607n {vdd} 32.0008n 0 32.1531n 0 32.1931n {vdd} 32.3453n {vdd} 32.3854n 0 32.5376n 0 32.5777n {vdd}
+ 32.7299n {vdd} 32.7700n 0 32.9222n 0 32.9623n {vdd} 33.1145n {vdd} 33.1546n 0 33.3068n 0 33.3468n {vdd}
+ 33.4991n {vdd} 33.5391n 0)
rip lo_ip lo_i_p 50
rin lo_in lo_i_n 50
rqp lo_qp lo_q_p 50
rqn lo_qn lo_q_n 50

* test enable
vtest test 0 pwl(0 0 2.25n 0 2.35n {vdd} 30.95n {vdd} 31.05n 0 34.45n 0 34.55n {vdd})
rtest test test_en 50

* dut
xsequencer test_en lo_i_p run force_n sel_ip sel_in sel_qp sel_qn vdd vss sequencer
xdut lo_i_p lo_i_n lo_q_p lo_q_n run force_n sel_ip sel_in sel_qp sel_qn ph_ip ph_in ph_qp ph_qn vdd vss lo_buffer

* phase wires
cwire_ip ph_ip vss 20f
cwire_in ph_in vss 20f
cwire_qp ph_qp vss 20f
cwire_qn ph_qn vss 20f

* modulator load, baseband at its common mode
vbb bb 0 0.3
rbb_ip bb bb_i_p 50
rbb_in bb bb_i_n 50
rbb_qp bb bb_q_p 50
rbb_qn bb bb_q_n 50
xload ph_ip ph_in ph_qp ph_qn bb_i_p bb_i_n bb_q_p bb_q_n pm_p pm_n vss phase_modulator

.control
set num_threads=1
save v(ph_ip) v(ph_in) v(ph_qp) v(ph_qn) v(vdd)
tran 2p 63.5n 0 4p

* phases after steps 1 to 11, both entries, sampled just before the next edge
compose expect_ip values 0 0 1 1 1 0 0 0 0 0 0
compose expect_in values 0 0 0 0 0 0 1 1 1 0 0
compose expect_qp values 0 0 0 0 1 1 1 0 0 0 0
compose expect_qn values 0 0 1 0 0 0 0 0 1 0 0
meas tran vdd_v avg v(vdd) from=1n to=63n
let half = vdd_v / 2
let errors = 0
foreach first 3.5n 35.5n
  let step = 0
  while step lt 11
    let sample = $first + step * 2n + 1.9n
    meas tran level_ip find v(ph_ip) at=$&sample
    meas tran level_in find v(ph_in) at=$&sample
    meas tran level_qp find v(ph_qp) at=$&sample
    meas tran level_qn find v(ph_qn) at=$&sample
    let errors = errors + ((level_ip gt half) ne expect_ip[step]) + ((level_in gt half) ne expect_in[step])
    let errors = errors + ((level_qp gt half) ne expect_qp[step]) + ((level_qn gt half) ne expect_qn[step])
    let step = step + 1
  end
end
let quadrant_errors = errors
print quadrant_errors

* phases for the gap, which the post script measures at the switch turn-on level
set wr_singlescale
set wr_vecnames
wrdata lo_buffer_test_tb.txt v(ph_ip) v(ph_in) v(ph_qp) v(ph_qn)
.endc
.end
