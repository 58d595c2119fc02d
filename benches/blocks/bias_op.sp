lubiq_bias operating point with transconductor ib loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lubiq_bias.spice
.temp 27

.param supply=1.8
vdd vdd 0 {supply}
ven en 0 {supply}
venb enb 0 0

xbias en enb ib1 ib2 ib3 ibd vdd 0 lubiq_bias

* transconductor ib inputs
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* DAC input diode
xloadd ibd ibd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
op

* output and branch currents
let i_ib1 = @m.xload1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_ib2 = @m.xload2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_ib3 = @m.xload3.msky130_fd_pr__pfet_01v8_lvt[id]
let i_ibd = @m.xloadd.msky130_fd_pr__pfet_01v8_lvt[id]
let i_core = -i(vdd) - i_ib1 - i_ib2 - i_ib3 - i_ibd
let i_start = @m.xbias.xmsp.msky130_fd_pr__pfet_01v8[id]
let i_mn1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let i_mn3 = @m.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
print i_ib1 i_ib2 i_ib3 i_ibd i_mn1 i_mn3 i_core i_start

* operating point
print v(xbias.ng) v(xbias.sink) v(xbias.pg) v(xbias.ns) v(xbias.st) v(ib1) v(ibd)
print @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vth] @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xbias.xmo1.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmn2a.msky130_fd_pr__nfet_01v8[vds]
.endc
.end
