* lubiq_dac code steps: vrb - vra at every code, fed by lubiq_bias

.include ../build/xschem/lubiq_bias.spice
.param code=0

vdd vdd 0 dc {vdd}

* Controls through 1 kOhm: enabled, hold low
ven en_s 0 dc {vdd}
ren en_s en 1k
venb enb_s 0 dc 0
renb enb_s enb 1k
vhold hold_s 0 dc 0
rhold hold_s hold 1k

* Code pins at the rails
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

* Bias, its other sinks into the transconductors' ib diodes
xbias en enb ib1 ib2 ib3 ibd vdd 0 lubiq_bias
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vibd ibd_dac ibd dc 0

* DAC with its follower closed on vcm
xdac code[4] code[3] code[2] code[1] code[0] ibd_dac en enb vra vrb vcm vcm hold vdd 0 lubiq_dac

* Loads of the filter: vra and vrb each drive three follower gates (nfet 8/2,
* about 0.1 pF each), and vcm the four held banks on the 500 kHz range,
* 2 x (19 + 26) MIM units of 0.8 pF
cvra vra 0 0.3p
cvrb vrb 0 0.3p
cvcm vcm 0 72p

.control
set num_threads=1
* 0.001 LSB is a change of 3e-5 in one voltage, below the default six digits
set numdgt=10
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  let vdiff_$code = v(vrb) - v(vra)
  print vdiff_$code
  if $code = 16
    let string_ua = i(vibd) * 1e6
    let vcm_v = v(vcm)
    echo "string_ua = $&string_ua"
    echo "vcm_v = $&vcm_v"
  end
  destroy all
end
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
