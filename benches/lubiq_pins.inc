* Code pins, input network and output loads of every Lubiq bench
* The including deck sets the param code, and the input sources vinp and vinn.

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

rinp inp_s inp 1k
rinn inn_s inn 1k
coutp outp 0 0.2p
coutn outn 0 0.2p
