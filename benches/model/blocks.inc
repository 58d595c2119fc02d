* lubiq_gm with its bias and DAC, and a pair of each bank, for the model's parameters
* The including deck sets the param code. Each pin of the cell and the banks is
* fed through a zero-volt source that reads its current.

vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
venb enb 0 dc 0
vcode4 code[4] 0 dc {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code[3] 0 dc {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code[2] 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code[1] 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code[0] 0 dc {vdd*(code - 2*floor(code/2))}

xbias en enb ib1 ib2 ib3 ibd vdd 0 lubiq_bias
* The sinks of G2 and G3, each into a copy of the cell's bias diode
xloadib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadib3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac code[4] code[3] code[2] code[1] code[0] ibd en enb vra vrb vcm vcm 0 vdd 0 lubiq_dac

* Transconductor
* The outputs are tied through their sensing sources to one node, tie, which the
* cell's own CMFB holds. Both input pairs sit at the level in, which the deck
* moves onto tie, because in the filter every quad but G1's input pair sees the
* common mode of a node that a CMFB holds, and G moves about 1% per 10 mV of it.
* In transient each pair in turn ramps slowly across +-0.2 V, a quasi-static
* sweep whose displacement currents stay below 1e-4 of the signal current. A DC
* sweep would do, but under signoff's HSPICE compatibility ngspice solves each
* of its points from scratch, about 0.2 s a point on this deck.
vincm in vcm dc 0
vd1 d1 0 dc 0 ac 0 pwl(0 0 10u -0.2 90u 0.2 100u 0)
vd2 d2 0 dc 0 ac 0 pwl(0 0 100u 0 110u -0.2 190u 0.2 200u 0)
vdo do 0 dc 0 ac 0
e1p s1p in d1 0 0.5
e1n s1n in d1 0 -0.5
e2p s2p in d2 0 0.5
e2n s2n in d2 0 -0.5
eop sop tie do 0 0.5
eon son tie do 0 -0.5
vs1p s1p v1p dc 0
vs1n s1n v1n dc 0
vs2p s2p v2p dc 0
vs2n s2n v2n dc 0
vsop sop outp dc 0
vson son outn dc 0
xgm v1p v1n v2p v2n outp outn vra vrb vcm cmo cmo fay fay fby fby ib1 en enb vdd 0 lubiq_gm

* Banks
* Each node's pair is driven in antiphase around vcm, as in the filter, so their
* currents cancel in the vcm follower instead of moving it.
vdb db 0 dc 0 ac 0
ebpp sbpp vcm db 0 0.5
ebpn sbpn vcm db 0 -0.5
elpp slpp vcm db 0 0.5
elpn slpn vcm db 0 -0.5
vsbpp sbpp bpp dc 0
vsbpn sbpn bpn dc 0
vslpp slpp lpp dc 0
vslpn slpn lpn dc 0
vwide wide 0 dc {vdd}
vholdb holdb 0 dc {vdd}
xcbpp bpp vcm wide 0 holdb vdd 0 lubiq_cap_bp
xcbpn bpn vcm wide 0 holdb vdd 0 lubiq_cap_bp
xclpp lpp vcm wide 0 holdb vdd 0 lubiq_cap_lp
xclpn lpn vcm wide 0 holdb vdd 0 lubiq_cap_lp
