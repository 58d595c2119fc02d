* Lubiq bias start-up: from enable, from a fast and a slow supply ramp, against a running copy

.param ramp=1u slow_ramp=100u

* Each bias drives the diodes that take ib in the transconductors (lvt 4/4) and in the DAC (lvt 120/8).
* The current into the first transconductor diode is the one judged.

* Enable step at 1 us, supply steady
vdd1 vdd1 0 dc {vdd}
ven1 en1_s 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren1 en1_s en1 1k
xinv1 en1 0 0 vdd1 vdd1 enb1 sky130_fd_sc_hd__inv_2
xbias1 en1 enb1 ib1a ib2a ib3a ibda vdd1 0 lubiq_bias
vsense1 vdd1 load1 dc 0
xload1a ib1a ib1a load1 vdd1 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload1b ib2a ib2a vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload1c ib3a ib3a vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload1d ibda ibda vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt L=8 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrs=0.002417 nrd=0.002417 sa=0 sb=0 sd=0

* Supply ramp in 1 us with enable tied high
vdd2 vdd2 0 pwl(0 0 {ramp} {vdd})
ren2 vdd2 en2 1k
xinv2 en2 0 0 vdd2 vdd2 enb2 sky130_fd_sc_hd__inv_2
xbias2 en2 enb2 ib1b ib2b ib3b ibdb vdd2 0 lubiq_bias
vsense2 vdd2 load2 dc 0
xload2a ib1b ib1b load2 vdd2 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload2b ib2b ib2b vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload2c ib3b ib3b vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload2d ibdb ibdb vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt L=8 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrs=0.002417 nrd=0.002417 sa=0 sb=0 sd=0

* Supply ramp in 100 us with enable tied high
vdd3 vdd3 0 pwl(0 0 {slow_ramp} {vdd})
ren3 vdd3 en3 1k
xinv3 en3 0 0 vdd3 vdd3 enb3 sky130_fd_sc_hd__inv_2
xbias3 en3 enb3 ib1c ib2c ib3c ibdc vdd3 0 lubiq_bias
vsense3 vdd3 load3 dc 0
xload3a ib1c ib1c load3 vdd3 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload3b ib2c ib2c vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload3c ib3c ib3c vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload3d ibdc ibdc vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt L=8 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrs=0.002417 nrd=0.002417 sa=0 sb=0 sd=0

* Expected current: a running copy with its start-up held off
* Its kick gate st is tied low and its ng starts near the operating point, so its current
* does not depend on the start-up, and a kick that never lets go cannot move the expected
* value with it. With mismatch every copy would draw its own devices, so this bench runs
* without it.
vdd4 vdd4 0 dc {vdd}
ren4 vdd4 en4 1k
xinv4 en4 0 0 vdd4 vdd4 enb4 sky130_fd_sc_hd__inv_2
xbias4 en4 enb4 ib1d ib2d ib3d ibdd vdd4 0 lubiq_bias
vsense4 vdd4 load4 dc 0
xload4a ib1d ib1d load4 vdd4 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload4b ib2d ib2d vdd4 vdd4 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload4c ib3d ib3d vdd4 vdd4 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0
xload4d ibdd ibdd vdd4 vdd4 sky130_fd_pr__pfet_01v8_lvt L=8 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 nrs=0.002417 nrd=0.002417 sa=0 sb=0 sd=0
vkickoff xbias4.st 0 dc 0
.ic v(xbias4.ng)={0.45*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 105u 0 5n
let enable = v(en1)
let supply_fast = v(vdd2)
let supply_slow = v(vdd3)
let ienable = i(vsense1)
let iramp_fast = i(vsense2)
let iramp_slow = i(vsense3)
let ireference = i(vsense4)
wrdata startup_wave enable supply_fast supply_slow ienable iramp_fast iramp_slow ireference
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
