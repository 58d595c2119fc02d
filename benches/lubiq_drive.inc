* Clock, reset and static pins of the IP top, with real edges through 100 Ohm
* The including deck sets the params code, range_1m, en_at and range_at, where
* range_1m flips.

vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_s rst_n 100
ven en_s 0 pwl(0 0 {en_at} 0 {en_at + 1n} {vdd})
ren en_s en 100
vrange range_s 0 pwl(0 {range_1m*vdd} {range_at} {range_1m*vdd} {range_at + 1n} {(1 - range_1m)*vdd})
rrange range_s range_1m 100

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
coutp outp 0 0.2p
coutn outn 0 0.2p
cready ready 0 10f
