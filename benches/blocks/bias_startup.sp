lubiq_bias start-up from enable, from a supply ramp, and power-down current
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
xload1a a1 a1 s1 vdd1 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1b a2 a2 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1c a3 a3 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1d ad ad vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* supply ramp in 1 us with enable tied high
vdd2 vdd2 0 pwl(0 0 1u {supply})
venb2 enb2 0 0
xbias2 vdd2 enb2 b1 b2 b3 bd vdd2 0 lubiq_bias
vsense2 vdd2 s2 0
xload2a b1 b1 s2 vdd2 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2b b2 b2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2c b3 b3 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2d bd bd vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* slow supply ramp, 50 us, enable tied high
vdd3 vdd3 0 pwl(0 0 50u {supply})
venb3 enb3 0 0
xbias3 vdd3 enb3 c1 c2 c3 cd vdd3 0 lubiq_bias
vsense3 vdd3 s3 0
xload3a c1 c1 s3 vdd3 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3b c2 c2 vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3c c3 c3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3d cd cd vdd3 vdd3 sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
option method=gear
save i(vsense1) i(vsense2) i(vsense3) i(vdd1) v(vdd3) v(xbias1.ng) v(xbias1.st)
+ @m.xbias1.xmsp.msky130_fd_pr__pfet_01v8[id] @m.xbias3.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 5n 60u 0 20n

* power-down supply current, bias and its four loads
meas tran i_off avg i(vdd1) from=1.5u to=1.9u
let i_off = -i_off

* enable edge
meas tran i_final find i(vsense1) at=30u
let onepct = 0.01*i_final
meas tran t_enable_1pct when i(vsense1)=onepct rise=1 td=2u
meas tran i_peak max i(vsense1) from=2u to=30u
let outside1 = abs(i(vsense1)/i_final - 1) gt 0.01
let t_enable_settle = vecmax(outside1*time) - 2u
meas tran i_startup find @m.xbias1.xmsp.msky130_fd_pr__pfet_01v8[id] at=12u

* 1 us ramp
meas tran t_ramp_1pct when i(vsense2)=onepct rise=1
let outside2 = abs(i(vsense2)/i_final - 1) gt 0.01
let t_ramp_settle = vecmax(outside2*time)

* 50 us ramp
meas tran vdd_core_start find v(vdd3) when @m.xbias3.xmn1.msky130_fd_pr__nfet_01v8[id]=onepct rise=1
meas tran vdd_load_start find v(vdd3) when i(vsense3)=onepct rise=1
meas tran i_slow find i(vsense3) at=60u

let t_enable_1pct = t_enable_1pct - 2u
print i_off i_final i_peak i_startup t_enable_1pct t_enable_settle t_ramp_1pct t_ramp_settle vdd_core_start vdd_load_start i_slow
.endc
.end
