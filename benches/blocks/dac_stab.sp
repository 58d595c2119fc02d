lubiq_dac vcm follower loop gain at 5, 64 and 70 pF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lubiq_bias.spice
.include ../../build/xschem/lubiq_dac.spice
.temp 27
.param supply=1.8 cbank=5p

vdd vdd 0 {supply}
ven en 0 {supply}
venb enb 0 0
vcode4 code[4] 0 0
vcode3 code[3] 0 0
vcode2 code[2] 0 0
vcode1 code[1] 0 0
vcode0 code[0] 0 0

xbias en enb ib1 ib2 ib3 ibd vdd 0 lubiq_bias
* vfb closes the follower on its own output; hold low, as after ready
xdac code[4] code[3] code[2] code[1] code[0] ibd en enb vra vrb vcm vcm 0 vdd 0 lubiq_dac

* transconductor ib inputs
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload vcm 0 {cbank}

* The follower loop closes inside the cell, so the string current is modulated
* at ibd and the loop gain is taken from the closed-loop response,
* T = H/(1 - H) with H = vcm/top. A copy of the netlist with the loop broken at
* the MI2 gate gave the same margin within 1 degree.
iexcite ibd 0 dc 0 ac 0.1u

.control
set num_threads=1
foreach load 5p 64p 70p
  alterparam cbank = $load
  reset
  ac dec 40 1k 1g
  let h = v(vcm)/v(xdac.top)
  let loop = h/(1 - h)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac dc_gain_db find loop_db at=1k
  meas ac ugf when loop_db=0
  meas ac phase_at_ugf find loop_deg when loop_db=0
  let pm = 180 + phase_at_ugf
  echo "cload $load"
  print dc_gain_db ugf pm
end
.endc
.end
