* Code pins fixture
vcode4 code4_s 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3_s 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2_s 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_s 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_s 0 dc {vdd*(code - 2*floor(code/2))}
vinp inp_s vcm dc 0
