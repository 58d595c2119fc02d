* Bias, DAC and controls around one bank, shared by the bank_loss decks
* The including deck places the bank as xbank top vcm wide hold holdb vdd 0.

.include ../build/xschem/lubiq_bias.spice
.include ../build/xschem/lubiq_dac.spice
.param code=16

vdd vdd 0 dc {vdd}

* Controls through 1 kOhm: enabled, hold low
ven en_s 0 dc {vdd}
ren en_s en 1k
venb enb_s 0 dc 0
renb enb_s enb 1k
vhold hold_s 0 dc 0
rhold hold_s hold 1k
vholdb holdb_s 0 dc {vdd}
rholdb holdb_s holdb 1k
vwide wide_s 0 dc {vdd}
rwide wide_s wide 1k

* Code pins at mid code
vcode4 code4_s 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3_s 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2_s 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_s 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_s 0 dc {vdd*(code - 2*floor(code/2))}
rcode4 code4_s code[4] 1k
rcode3 code3_s code[3] 1k
rcode2 code2_s code[2] 1k
rcode1 code1_s code[1] 1k
rcode0 code0_s code[0] 1k

* vcm as the filter makes it
xbias en enb ib1 ib2 ib3 ibd vdd 0 lubiq_bias
xdac code[4] code[3] code[2] code[1] code[0] ibd en enb vra vrb vcm vcm hold vdd 0 lubiq_dac
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Top plate held at vcm's level by its own source, which carries the test signal
vtop top 0 dc 0.9 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vcm of the corner
op
let vcm_level = v(vcm)
echo "vcm_v = $&vcm_level"
alter vtop dc = $&vcm_level
let supply = v(vdd)

* wide high at 1 MHz, then wide low at 2 MHz
alter vwide dc = $&supply
ac lin 5 1e6 2e6
let current_re = real(-i(vtop))
let current_im = imag(-i(vtop))
let voltage_re = real(v(top))
let voltage_im = imag(v(top))
wrdata bank_wide current_re current_im voltage_re voltage_im

alter vwide dc = 0
ac lin 5 1e6 2e6
let current_re = real(-i(vtop))
let current_im = imag(-i(vtop))
let voltage_re = real(v(top))
let voltage_im = imag(v(top))
wrdata bank_narrow current_re current_im voltage_re voltage_im

* Without quit, batch mode runs the analysis a second time.
quit
.endc
