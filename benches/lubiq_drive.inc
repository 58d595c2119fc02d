* Clock, reset and static pins of the IP top, with real edges through 100 Ohm
* The including deck sets the params code, range_1m, en_at and range_at, where
* range_1m flips, and the input sources vinp and vinn.

vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_s rst_n 100
ven en_s 0 pwl(0 0 {en_at} 0 {en_at + 1n} {vdd})
ren en_s en 100
vrange range_s 0 pwl(0 {range_1m*vdd} {range_at} {range_1m*vdd} {range_at + 1n} {(1 - range_1m)*vdd})
rrange range_s range_1m 100

.include lubiq_pins.inc
cready ready 0 10f
