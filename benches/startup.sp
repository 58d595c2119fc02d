* Lubiq bias start-up: from enable with the supply up, and from a supply ramp with enable high

.param ramp=1u

* Loads are the diodes that take ib in each transconductor (lvt 4/4) and in the DAC (lvt 20/4).

* Enable step at 1 us, supply steady
vdd1 vdd1 0 dc {vdd}
ven1 en1_s 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren1 en1_s en1 1k
xinv1 en1 0 0 vdd1 vdd1 enb1 sky130_fd_sc_hd__inv_2
xbias1 en1 enb1 ib1a ib2a ib3a ibda vdd1 0 lubiq_bias
vsense1 vdd1 load1 dc 0
xload1 ib1a ib1a load1 vdd1 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload1b ib2a ib2a vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload1c ib3a ib3a vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload1d ibda ibda vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrs=0.0145 nrd=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* Supply ramp from 0 with enable tied high
vdd2 vdd2 0 pwl(0 0 {ramp} {vdd})
ren2 vdd2 en2 1k
xinv2 en2 0 0 vdd2 vdd2 enb2 sky130_fd_sc_hd__inv_2
xbias2 en2 enb2 ib1b ib2b ib3b ibdb vdd2 0 lubiq_bias
vsense2 vdd2 load2 dc 0
xload2 ib1b ib1b load2 vdd2 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload2b ib2b ib2b vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload2c ib3b ib3b vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrs=0.0725 nrd=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xload2d ibdb ibdb vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrs=0.0145 nrd=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 12u 0 5n
let ienable = i(vsense1)
let iramp = i(vsense2)
wrdata startup_wave ienable iramp
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
