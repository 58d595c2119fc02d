* lubiq_gm quad headroom: the cell alone on the real bias and DAC, codes 0 and 31, 100 mV peak differential inputs

.include ../build/xschem/lubiq_bias.spice
.include ../build/xschem/lubiq_dac.spice
.param code=0 vin=0.05
.include quad_size.inc

vdd vdd 0 dc {vdd}
ven en_s 0 dc {vdd}
ren en_s en 1k
venb enb_s 0 dc 0
renb enb_s enb 1k

* Code pins: all low or all high
vcode code_s 0 dc {code > 15 ? vdd : 0}
rcode4 code_s code[4] 1k
rcode3 code_s code[3] 1k
rcode2 code_s code[2] 1k
rcode1 code_s code[1] 1k
rcode0 code_s code[0] 1k

* Bias and DAC as in lubiq_core. The bias outputs of G2 and G3 go to copies
* of the cell's own bias diode.
xbias en enb ib ib2 ib3 ibd vdd 0 lubiq_bias
xdac code[4] code[3] code[2] code[1] code[0] ibd en enb vra vrb vcm vcm 0 vdd 0 lubiq_dac
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcm vcm 0 10p

* Both inputs about vcm from 1 kOhm a side and equal, as G1 sees them with a
* DC input to the filter, so no output current flows and the outputs sit on
* vcm. Input 2 is driven rather than tied to the cell's own outputs as in G3,
* because the lone cell wired that way settled with both outputs near 1.58 V
* at typical.
vin1p v1p_s vcm dc {vin}
vin1n v1n_s vcm dc {-vin}
vin2p v2p_s vcm dc {vin}
vin2n v2n_s vcm dc {-vin}
rin1p v1p_s v1p 1k
rin1n v1n_s v1n 1k
rin2p v2p_s v2p 1k
rin2n v2n_s v2n 1k

xdut v1p v1n v2p v2n outp outn vra vrb vcm cm cm fa fa fb fb ib en enb vdd 0 lubiq_gm
coutp outp 0 16p
coutn outn 0 16p

* Replicas of the quad devices read vth and vdsat, which the extracted
* cell's renumbered devices do not give by name. Drain, gate and source are
* copied from the nets that each device is wired to.
ed1a d1a 0 outn 0 1
eg1a g1a 0 v1p 0 1
es1a s1a 0 xdut.va 0 1
ed2a d2a 0 outp 0 1
eg2a g2a 0 v1n 0 1
es2a s2a 0 xdut.va 0 1
ed3a d3a 0 outn 0 1
eg3a g3a 0 v1n 0 1
es3a s3a 0 xdut.vb 0 1
ed4a d4a 0 outp 0 1
eg4a g4a 0 v1p 0 1
es4a s4a 0 xdut.vb 0 1
ed1b d1b 0 outp 0 1
eg1b g1b 0 v2p 0 1
es1b s1b 0 xdut.va 0 1
ed2b d2b 0 outn 0 1
eg2b g2b 0 v2n 0 1
es2b s2b 0 xdut.va 0 1
ed3b d3b 0 outp 0 1
eg3b g3b 0 v2n 0 1
es3b s3b 0 xdut.vb 0 1
ed4b d4b 0 outn 0 1
eg4b g4b 0 v2p 0 1
es4b s4b 0 xdut.vb 0 1
xr1a d1a g1a s1a 0 sky130_fd_pr__nfet_01v8_lvt L={l_quad} W={w_quad} nf={nf_quad} ad={w_quad/nf_quad*0.29} as={2*w_quad/nf_quad*0.29} pd={2*(w_quad/nf_quad+0.29)} ps={4*(w_quad/nf_quad+0.29)}
xr2a d2a g2a s2a 0 sky130_fd_pr__nfet_01v8_lvt L={l_quad} W={w_quad} nf={nf_quad} ad={w_quad/nf_quad*0.29} as={2*w_quad/nf_quad*0.29} pd={2*(w_quad/nf_quad+0.29)} ps={4*(w_quad/nf_quad+0.29)}
xr3a d3a g3a s3a 0 sky130_fd_pr__nfet_01v8_lvt L={l_quad} W={w_quad} nf={nf_quad} ad={w_quad/nf_quad*0.29} as={2*w_quad/nf_quad*0.29} pd={2*(w_quad/nf_quad+0.29)} ps={4*(w_quad/nf_quad+0.29)}
xr4a d4a g4a s4a 0 sky130_fd_pr__nfet_01v8_lvt L={l_quad} W={w_quad} nf={nf_quad} ad={w_quad/nf_quad*0.29} as={2*w_quad/nf_quad*0.29} pd={2*(w_quad/nf_quad+0.29)} ps={4*(w_quad/nf_quad+0.29)}
xr1b d1b g1b s1b 0 sky130_fd_pr__nfet_01v8_lvt L={l_quad} W={w_quad} nf={nf_quad} ad={w_quad/nf_quad*0.29} as={2*w_quad/nf_quad*0.29} pd={2*(w_quad/nf_quad+0.29)} ps={4*(w_quad/nf_quad+0.29)}
xr2b d2b g2b s2b 0 sky130_fd_pr__nfet_01v8_lvt L={l_quad} W={w_quad} nf={nf_quad} ad={w_quad/nf_quad*0.29} as={2*w_quad/nf_quad*0.29} pd={2*(w_quad/nf_quad+0.29)} ps={4*(w_quad/nf_quad+0.29)}
xr3b d3b g3b s3b 0 sky130_fd_pr__nfet_01v8_lvt L={l_quad} W={w_quad} nf={nf_quad} ad={w_quad/nf_quad*0.29} as={2*w_quad/nf_quad*0.29} pd={2*(w_quad/nf_quad+0.29)} ps={4*(w_quad/nf_quad+0.29)}
xr4b d4b g4b s4b 0 sky130_fd_pr__nfet_01v8_lvt L={l_quad} W={w_quad} nf={nf_quad} ad={w_quad/nf_quad*0.29} as={2*w_quad/nf_quad*0.29} pd={2*(w_quad/nf_quad+0.29)} ps={4*(w_quad/nf_quad+0.29)}

.control
set num_threads=1
let worst = 10
foreach code 0 31
  foreach vin 0.05 -0.05
    alterparam code = $code
    alterparam vin = $vin
    reset
    op
    foreach device 1a 2a 3a 4a 1b 2b 3b 4b
      let gate = v(g{$device}) - v(s{$device}) - @m.xr{$device}.msky130_fd_pr__nfet_01v8_lvt[vth]
      let drain = v(d{$device}) - v(s{$device}) - @m.xr{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      echo "code $code vin $vin m$device overdrive $&gate drain margin $&drain"
      if gate < const.worst
        let const.worst = gate
      end
      if drain < const.worst
        let const.worst = drain
      end
    end
    let diff_out = v(outp) - v(outn)
    let common_out = (v(outp) + v(outn)) / 2 - v(vcm)
    let va = v(xdut.va)
    let vb = v(xdut.vb)
    let vcm = v(vcm)
    echo "code $code vin $vin va $&va vb $&vb vcm $&vcm out $&diff_out common offset $&common_out"
    destroy all
  end
end
let margin_mv = const.worst * 1000
print margin_mv
quit
.endc
.end
