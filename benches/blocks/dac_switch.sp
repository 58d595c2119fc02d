lubiq_dac tap tree overdrive at ss, -40 C, 1.62 V over every code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/xschem/lubiq_bias.spice
.include ../../build/xschem/lubiq_dac.spice
.temp -40
.param supply=1.62 code=0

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
cload vcm 0 64p

.control
set num_threads=1
* overdrive of each on switch in the selected path
let codes = vector(32)
let tap = vector(32)
let worst_n = vector(32)
let worst_p = vector(32)
let worst_gate = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let codes[k] = k
  let tap[k] = v(vrb)
  let worst_n[k] = 10
  let worst_p[k] = 10
  let worst_gate[k] = 10
  let level = 0
  while level < 5
    let index = floor(k/(2^level))
    set ngs = "@m.xdac.xmsn{$&level}_{$&index}.msky130_fd_pr__nfet_01v8_lvt[vgs]"
    set nth = "@m.xdac.xmsn{$&level}_{$&index}.msky130_fd_pr__nfet_01v8_lvt[vth]"
    set pgs = "@m.xdac.xmsp{$&level}_{$&index}.msky130_fd_pr__pfet_01v8_lvt[vgs]"
    set pth = "@m.xdac.xmsp{$&level}_{$&index}.msky130_fd_pr__pfet_01v8_lvt[vth]"
    * ngspice reports a pfet vgs as source to gate, so odp takes it unsigned
    let odn = $ngs - $nth
    let odp = $pgs - abs($pth)
    let worst_n[k] = min(worst_n[k], odn)
    let worst_p[k] = min(worst_p[k], odp)
    let worst_gate[k] = min(worst_gate[k], max(odn, odp))
    let level = level + 1
  end
  let k = k + 1
end
print codes tap worst_n worst_p worst_gate
let worst = vecmin(worst_gate)
print worst
print v(vra) v(xdac.rep) v(xdac.t31) v(vcm) v(ibd)
.endc
.end
