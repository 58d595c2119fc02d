* Lubiq core with static controls, 1 kOhm sources and 0.2 pF loads
* The including deck sets the params code, bw_khz, enable and hold_level.

vdd vdd 0 dc {vdd}
ven en_s 0 dc {enable*vdd}
ren en_s en 1k
vwide wide_s 0 dc {bw_khz < 750 ? vdd : 0}
rwide wide_s wide 1k
vhold hold_s 0 dc {hold_level*vdd}
rhold hold_s hold 1k

* Code pins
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

* Input network, the sources vinp and vinn are the bench's own
rinp inp_s inp 1k
rinn inn_s inn 1k

xcore inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] wide hold en vdd 0 lubiq_core
coutp outp 0 0.2p
coutn outn 0 0.2p

