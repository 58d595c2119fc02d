lubiq_bias and lubiq_dac wake into 64 pF, power-down current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lubiq_bias.spice
.include ../../build/xschem/lubiq_dac.spice
.temp 27
.param supply=1.8

vdd vdd 0 {supply}
ven en 0 pwl(0 0 2u 0 2.0001u {supply})
venb enb 0 pwl(0 {supply} 2u {supply} 2.0001u 0)
vcode4 code[4] 0 {supply}
vcode3 code[3] 0 {supply}
vcode2 code[2] 0 {supply}
vcode1 code[1] 0 {supply}
vcode0 code[0] 0 {supply}

xbias en enb ib1 ib2 ib3 ibd vdd 0 lubiq_bias
* vfb closes the follower on its own output; hold high, so the boost charges the banks
xdac code[4] code[3] code[2] code[1] code[0] ibd en enb vra vrb vcm vcm vdd vdd 0 lubiq_dac

* transconductor ib inputs
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* banks held on vcm
cload vcm 0 64p

.control
set num_threads=1
option method=gear
save v(vcm) v(xdac.t31) i(vdd) @m.xload1.msky130_fd_pr__pfet_01v8[id]
+ @m.xload2.msky130_fd_pr__pfet_01v8[id] @m.xload3.msky130_fd_pr__pfet_01v8[id]
tran 2n 16u

* power-down current, whole supply
meas tran i_off avg i(vdd) from=1.5u to=1.9u
let i_off = -i_off

* vcm wake
meas tran vcm_final find v(vcm) at=16u
let v99 = 0.99*vcm_final
meas tran t99 when v(vcm)=v99 rise=1
meas tran vcm_peak max v(vcm) from=2u to=16u
meas tran t31_final find v(xdac.t31) at=16u
let t31_99 = 0.99*t31_final
meas tran t_tap when v(xdac.t31)=t31_99 rise=1
let dvdt = deriv(v(vcm))
meas tran dvdt_max max dvdt from=2u to=16u
let slew_current = 64p*dvdt_max
let t_vcm_1pct = t99 - 2u
let t_tap_1pct = t_tap - 2u
let overshoot = vcm_peak - vcm_final
let i_cells = -i(vdd) - @m.xload1.msky130_fd_pr__pfet_01v8[id] - @m.xload2.msky130_fd_pr__pfet_01v8[id] - @m.xload3.msky130_fd_pr__pfet_01v8[id]
meas tran i_on avg i_cells from=14u to=16u
print i_off i_on vcm_final slew_current t_tap_1pct t_vcm_1pct overshoot
.endc
.end
