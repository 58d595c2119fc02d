lubiq_bias start-up from enable with its inner nodes, and power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lubiq_bias.spice
.temp 27
.param supply=1.8

* enable edge at 2 us, supply steady
vdd1 vdd1 0 {supply}
ven1 en1 0 pwl(0 0 2u 0 2.0001u {supply})
venb1 enb1 0 pwl(0 {supply} 2u {supply} 2.0001u 0)
xbias1 en1 enb1 a1 a2 a3 ad vdd1 0 lubiq_bias
vsense1 vdd1 s1 0
xload1a a1 a1 s1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1b a2 a2 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1c a3 a3 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1d ad ad vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
save i(vsense1) i(vdd1) v(xbias1.ng) v(xbias1.pg) v(xbias1.sink) v(xbias1.st)
+ @m.xbias1.xmsk.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 8u 0 5n

* power-down supply current, bias and its four loads
meas tran i_off avg i(vdd1) from=1.5u to=1.9u
let i_off = -i_off

* kick and settling after enable
meas tran i_final avg i(vsense1) from=7u to=8u
meas tran i_peak max i(vsense1) from=2u to=8u
meas tran kick_peak max @m.xbias1.xmsk.msky130_fd_pr__nfet_01v8_lvt[id] from=2u to=8u
meas tran t_release when v(xbias1.st)=0.5 fall=last from=2u to=8u
let outside = abs(i(vsense1)/i_final - 1) gt 0.01
let t_settle = vecmax(outside*time) - 2u
let t_release = t_release - 2u
print i_off i_final i_peak kick_peak t_release t_settle
print v(xbias1.ng)[length(time)-1] v(xbias1.sink)[length(time)-1] v(xbias1.st)[length(time)-1]
quit
.endc
.end
