* lubiq_bias start-up and power-down, for the bias_startup decks
.include ../../build/xschem/lubiq_bias.spice
.option method=gear

* Each copy drives the transconductor ib diodes and the DAC's diode with its supply switch
* (MPW) and its pull-down in power-down (MNED). The current into the first transconductor
* diode is judged.

* enable at 2 us, supply steady at 1.62 V, the deck's supply and 1.98 V
vdd1 vdd1 0 1.62
ven1 en1 0 pwl(0 0 2u 0 2.001u 1.62)
venb1 enb1 0 pwl(0 1.62 2u 1.62 2.001u 0)
xbias1 en1 enb1 a1 b1 c1 d1 vdd1 0 lubiq_bias
vsense1 vdd1 s1 0
xload1a a1 a1 s1 vdd1 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1b b1 b1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1c c1 c1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch1d dac1 enb1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload1d d1 d1 dac1 vdd1 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xoff1d d1 enb1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vdd2 vdd2 0 {supply}
ven2 en2 0 pwl(0 0 2u 0 2.001u {supply})
venb2 enb2 0 pwl(0 {supply} 2u {supply} 2.001u 0)
xbias2 en2 enb2 a2 b2 c2 d2 vdd2 0 lubiq_bias
vsense2 vdd2 s2 0
xload2a a2 a2 s2 vdd2 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2b b2 b2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2c c2 c2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch2d dac2 enb2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2d d2 d2 dac2 vdd2 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xoff2d d2 enb2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

vdd3 vdd3 0 1.98
ven3 en3 0 pwl(0 0 2u 0 2.001u 1.98)
venb3 enb3 0 pwl(0 1.98 2u 1.98 2.001u 0)
xbias3 en3 enb3 a3 b3 c3 d3 vdd3 0 lubiq_bias
vsense3 vdd3 s3 0
xload3a a3 a3 s3 vdd3 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3b b3 b3 vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3c c3 c3 vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch3d dac3 enb3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload3d d3 d3 dac3 vdd3 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xoff3d d3 enb3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply ramp in 100 us, en tied high
vdd4 vdd4 0 pwl(0 0 100u {supply})
xbias4 vdd4 0 a4 b4 c4 d4 vdd4 0 lubiq_bias
vsense4 vdd4 s4 0
xload4a a4 a4 s4 vdd4 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4b b4 b4 vdd4 vdd4 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4c c4 c4 vdd4 vdd4 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4d d4 d4 vdd4 vdd4 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* Forced start-up: the kick is held off (st tied low), ng starts at 0.2 to 0.8 V and the
* cascode bias ncas at 0 V. Every copy must end at zero or at the running current.
vdd5 vdd5 0 {supply}
xbias5 vdd5 0 a5 b5 c5 d5 vdd5 0 lubiq_bias
vsense5 vdd5 s5 0
xload5a a5 a5 s5 vdd5 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5b b5 b5 vdd5 vdd5 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5c c5 c5 vdd5 vdd5 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5d d5 d5 vdd5 vdd5 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
vkick5 xbias5.st 0 0
.ic v(xbias5.ng)=0.2 v(xbias5.ncas)=0

vdd6 vdd6 0 {supply}
xbias6 vdd6 0 a6 b6 c6 d6 vdd6 0 lubiq_bias
vsense6 vdd6 s6 0
xload6a a6 a6 s6 vdd6 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6b b6 b6 vdd6 vdd6 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6c c6 c6 vdd6 vdd6 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6d d6 d6 vdd6 vdd6 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
vkick6 xbias6.st 0 0
.ic v(xbias6.ng)=0.3 v(xbias6.ncas)=0

vdd7 vdd7 0 {supply}
xbias7 vdd7 0 a7 b7 c7 d7 vdd7 0 lubiq_bias
vsense7 vdd7 s7 0
xload7a a7 a7 s7 vdd7 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7b b7 b7 vdd7 vdd7 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7c c7 c7 vdd7 vdd7 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7d d7 d7 vdd7 vdd7 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
vkick7 xbias7.st 0 0
.ic v(xbias7.ng)=0.45 v(xbias7.ncas)=0

vdd8 vdd8 0 {supply}
xbias8 vdd8 0 a8 b8 c8 d8 vdd8 0 lubiq_bias
vsense8 vdd8 s8 0
xload8a a8 a8 s8 vdd8 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8b b8 b8 vdd8 vdd8 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8c c8 c8 vdd8 vdd8 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8d d8 d8 vdd8 vdd8 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
vkick8 xbias8.st 0 0
.ic v(xbias8.ng)=0.6 v(xbias8.ncas)=0

vdd9 vdd9 0 {supply}
xbias9 vdd9 0 a9 b9 c9 d9 vdd9 0 lubiq_bias
vsense9 vdd9 s9 0
xload9a a9 a9 s9 vdd9 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload9b b9 b9 vdd9 vdd9 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload9c c9 c9 vdd9 vdd9 sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload9d d9 d9 vdd9 vdd9 sky130_fd_pr__pfet_01v8_lvt W=120 L=8 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
vkick9 xbias9.st 0 0
.ic v(xbias9.ng)=0.8 v(xbias9.ncas)=0

.control
set num_threads=1
save i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8) i(vsense9)
+ i(vdd3) v(xbias1.st) v(xbias2.st) v(xbias3.st) v(vdd4) v(xbias3.ng) v(xbias3.pg)
+ v(xbias3.sink) v(xbias3.pcas) v(xbias3.ncas)
tran 2n 110u 0 10n

* power-down supply current at 1.98 V, bias and its loads
meas tran i_off avg i(vdd3) from=1u to=1.9u
let i_off_na = -1e9*i_off
meas tran off_ng find v(xbias3.ng) at=1.9u
meas tran off_sink find v(xbias3.sink) at=1.9u
meas tran off_ncas find v(xbias3.ncas) at=1.9u
meas tran off_pg find v(xbias3.pg) at=1.9u
meas tran off_pcas find v(xbias3.pcas) at=1.9u

* enable: the last time ib1 is more than 1% off its final value, from the edge
meas tran i_final1 avg i(vsense1) from=18u to=20u
meas tran i_final2 avg i(vsense2) from=18u to=20u
meas tran i_final3 avg i(vsense3) from=18u to=20u
let late = time lt 20u
let t_start_1v62 = 1e6*(vecmax(late*time*(abs(i(vsense1)/i_final1 - 1) gt 0.01)) - 2u)
let t_start_supply = 1e6*(vecmax(late*time*(abs(i(vsense2)/i_final2 - 1) gt 0.01)) - 2u)
let t_start_1v98 = 1e6*(vecmax(late*time*(abs(i(vsense3)/i_final3 - 1) gt 0.01)) - 2u)
meas tran t_release1 when v(xbias1.st)=0.5 fall=last from=2u to=20u
meas tran t_release2 when v(xbias2.st)=0.5 fall=last from=2u to=20u
meas tran t_release3 when v(xbias3.st)=0.5 fall=last from=2u to=20u
let t_release_1v62 = 1e6*(t_release1 - 2u)
let t_release_supply = 1e6*(t_release2 - 2u)
let t_release_1v98 = 1e6*(t_release3 - 2u)

* supply ramp, against the enabled copy at the same supply
meas tran i_ramp avg i(vsense4) from=105u to=110u
meas tran t_ramp when i(vsense4)=0.99*i_ramp rise=1
let ramp_offset_pct = 100*(i_ramp/i_final2 - 1)
* supply at which ib1 reaches 99% of its final value
meas tran vdd_ramp_start find v(vdd4) at=t_ramp

* forced start-up
meas tran i_forced_0v2 avg i(vsense5) from=105u to=110u
meas tran i_forced_0v3 avg i(vsense6) from=105u to=110u
meas tran i_forced_0v45 avg i(vsense7) from=105u to=110u
meas tran i_forced_0v6 avg i(vsense8) from=105u to=110u
meas tran i_forced_0v8 avg i(vsense9) from=105u to=110u

echo
print i_off_na off_ng off_sink off_ncas off_pg off_pcas
print i_final1 i_final2 i_final3
print t_start_1v62 t_start_supply t_start_1v98
print t_release_1v62 t_release_supply t_release_1v98
print i_ramp ramp_offset_pct vdd_ramp_start
print i_forced_0v2 i_forced_0v3 i_forced_0v45 i_forced_0v6 i_forced_0v8
quit
.endc
