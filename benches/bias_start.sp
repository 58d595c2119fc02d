* lubiq_bias start-up: sink currents after enable, against a running copy

.param enable_at=1u

* Inputs that each sink drives in the filter: a transconductor's ib pin (diode
* MPB, mirrors MPFA, MPFB and MPN, power-down pull-up MXIB) and the DAC's ibd pin
* (supply switch MPW, diode MPD, string mirror MPS, power-down pull-down MNED).
* Mirror drains go to ground, which keeps them in saturation.
.subckt gm_ib_input ib en vdd vss
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpfa vss ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpfb vss ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn vss ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmxib ib en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt dac_ib_input ibd enb vdd vss
xmpw vdds enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpd ibd ibd vdds vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmps vss ibd vdds vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmned ibd enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

vdd vdd 0 dc {vdd}

* Cell under test, enabled at 1 us through a kit buffer, enb from a kit inverter
ven en_s 0 pulse(0 {vdd} {enable_at} 1n 1n 1 2)
xbuf en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xinv en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_2
xbias en enb ib1 ib2 ib3 ibd vdd 0 lubiq_bias
vsink1 in1 ib1 dc 0
vsink2 in2 ib2 dc 0
vsink3 in3 ib3 dc 0
vsinkd ind ibd dc 0
xin1 in1 en vdd 0 gm_ib_input
xin2 in2 en vdd 0 gm_ib_input
xin3 in3 en vdd 0 gm_ib_input
xind ind enb vdd 0 dac_ib_input

* Running copy, enabled from the start, so the transient begins at its
* operating point. That point was the running state at every corner even with
* the kick cut open, so no inner net is needed. A copy that came up off would
* read under 1 uA, which fails the run.
ren_run vdd en_run 1k
xinv_run en_run 0 0 vdd vdd enb_run sky130_fd_sc_hd__inv_2
xbias_run en_run enb_run ib1_run ib2_run ib3_run ibd_run vdd 0 lubiq_bias
vrun1 in1_run ib1_run dc 0
vrun2 in2_run ib2_run dc 0
vrun3 in3_run ib3_run dc 0
vrund ind_run ibd_run dc 0
xin1_run in1_run en_run vdd 0 gm_ib_input
xin2_run in2_run en_run vdd 0 gm_ib_input
xin3_run in3_run en_run vdd 0 gm_ib_input
xind_run ind_run enb_run vdd 0 dac_ib_input

* With the trapezoidal method, a transient that steps en on the bias flipped
* its current by 5% from step to step, so this one uses gear.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 13u 0 5n
let enable = v(en)
let supply = v(vdd)
let sink_ib1 = i(vsink1)
let sink_ib2 = i(vsink2)
let sink_ib3 = i(vsink3)
let sink_ibd = i(vsinkd)
let running_ib1 = i(vrun1)
let running_ib2 = i(vrun2)
let running_ib3 = i(vrun3)
let running_ibd = i(vrund)
wrdata bias_start_wave enable supply sink_ib1 sink_ib2 sink_ib3 sink_ibd running_ib1 running_ib2 running_ib3 running_ibd
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
