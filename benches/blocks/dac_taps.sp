lubiq_dac taps over all 32 codes, with lubiq_bias feeding ibd
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lubiq_bias.spice
.include ../../build/xschem/lubiq_dac.spice
.temp 27
.param supply=1.8 code=0

vdd vdd 0 {supply}
ven en 0 {supply}
venb enb 0 0
vcode4 code[4] 0 {supply*(floor(code/16)-2*floor(code/32))}
vcode3 code[3] 0 {supply*(floor(code/8)-2*floor(code/16))}
vcode2 code[2] 0 {supply*(floor(code/4)-2*floor(code/8))}
vcode1 code[1] 0 {supply*(floor(code/2)-2*floor(code/4))}
vcode0 code[0] 0 {supply*(code-2*floor(code/2))}

xbias en enb ib1 ib2 ib3 ibd vdd 0 lubiq_bias
* vfb closes the follower on its own output; hold low, as after ready
xdac code[4] code[3] code[2] code[1] code[0] ibd en enb vra vrb vcm vcm 0 vdd 0 lubiq_dac

* transconductor ib inputs
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* banks held on vcm
cload vcm 0 64p

.control
set num_threads=1
* va from the replica top, vb from vra, supply of bias and DAC without the ib loads
let codes = vector(32)
let va = vector(32)
let vb = vector(32)
let vc = vector(32)
let step = vector(32)
let i_cells = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let codes[k] = k
  let va[k] = v(vra) - v(xdac.rep)
  let vb[k] = v(vrb) - v(vra)
  let vc[k] = v(vcm)
  let i_cells[k] = -i(vdd) - @m.xload1.msky130_fd_pr__pfet_01v8[id] - @m.xload2.msky130_fd_pr__pfet_01v8[id] - @m.xload3.msky130_fd_pr__pfet_01v8[id]
  if k > 0
    let step[k] = vb[k]/vb[k-1]
  end
  let k = k + 1
end
print codes va vb step vc i_cells

* geometric spacing
let span = vb[31]/vb[0]
let worst_step_high = vecmax(step[1,31])
let worst_step_low = vecmin(step[1,31])
let vcm_over_tap31 = v(vcm) - v(xdac.t31)
print span worst_step_low worst_step_high vcm_over_tap31

* operating point at code 31
print v(xdac.rep) v(vra) v(xdac.t31) v(xdac.top) v(ibd) v(xdac.tail) v(xdac.d1) v(xdac.n5)
print @m.xdac.xmps1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdac.xmt1.msky130_fd_pr__nfet_01v8[id] @m.xdac.xmop1.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdac.xmps1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdac.xmps1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
.end
