lubiq_gm DC: operating point, G from the DC transfer, quad saturation (tt, 1.8 V, 27 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lubiq_gm.spice
.temp 27
.param dr=14k

* supplies
vdd vdd 0 1.8
vddh vddh 0 1.8
vddd vddd 0 1.8
ven en 0 1.8
venb enb 0 0

* DAC string emulation: 10 uA through a replica pair and ideal taps
idac vddd vcm 10u
rtop vcm vrb {20k-dr+1m}
rcode vrb vra {dr}
rbottom vra rep 24k
xrep1 rep rep 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2 rep rep 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* inputs around vcm
vid vid 0 0
e1p n1p vcm vid 0 0.5
e1n n1n vcm vid 0 -0.5
e2p n2p 0 vcm 0 1
e2n n2n 0 vcm 0 1
vs1p v1p n1p 0
vs1n v1n n1n 0
vs2p v2p n2p 0
vs2n v2n n2n 0

* cell with its own loops closed and 16 pF loads
iib ib 0 5u
xop v1p v1n v2p v2n outp outn vra vrb vcm cmo cmo fay fay fby fby ib en enb vdd 0 lubiq_gm
cp outp 0 16p
cn outn 0 16p

* cell with its outputs held, for G and the saturation sweep
iibh ibh 0 5u
xh v1p v1n v2p v2n houtp houtn vra vrb vcm hcmo hcmo hfay hfay hfby hfby ibh en enb vddh 0 lubiq_gm
ehold hold 0 vcm 0 1
vhp houtp hold 0
vhn houtn hold 0

.control
set num_threads=1

* operating point at three codes
foreach code 10k 14k 20k
  alterparam dr=$code
  reset
  op
  let idd = -i(vdd)
  let iquad = @m.xop.xm1a.msky130_fd_pr__nfet_01v8[id]*4+@m.xop.xm3a.msky130_fd_pr__nfet_01v8[id]*4
  let dv = v(vrb)-v(vra)
  let cmoff = (v(outp)+v(outn))/2-v(vcm)
  echo "OP dr=$code vrb-vra=$&dv idd=$&idd iquad=$&iquad cm_offset=$&cmoff"
  print v(vra) v(vrb) v(vcm) v(xop.va) v(xop.vb) v(fay) v(fby) v(outp) v(outn) v(cmo) v(xop.sense) v(xop.tailp) v(xop.nbias) v(ib)
end
alterparam dr=14k
reset
op
show m.xop.xm1a.msky130_fd_pr__nfet_01v8 m.xop.xm3a.msky130_fd_pr__nfet_01v8 m.xop.xmfa.msky130_fd_pr__nfet_01v8 m.xop.xmfb.msky130_fd_pr__nfet_01v8 m.xop.xmsa.msky130_fd_pr__nfet_01v8 m.xop.xmsb.msky130_fd_pr__nfet_01v8 : id vgs vth vds vdsat gm gds
show m.xop.xmlp.msky130_fd_pr__pfet_01v8_lvt m.xop.xmd1.msky130_fd_pr__pfet_01v8_lvt m.xop.xmd2.msky130_fd_pr__pfet_01v8_lvt m.xop.xmpfa.msky130_fd_pr__pfet_01v8_lvt m.xop.xmc1.msky130_fd_pr__nfet_01v8_lvt m.xop.xmc2.msky130_fd_pr__nfet_01v8_lvt m.xop.xmt1.msky130_fd_pr__nfet_01v8 : id vgs vth vds vdsat gm gds

* G from the DC transfer into the held outputs
foreach code 10k 12k 14k 16k 18k 20k
  alterparam dr=$code
  reset
  dc vid -0.01 0.01 0.001
  let gdc = deriv(i(vhp)-i(vhn))
  let g0 = gdc[10]
  let dv = v(vrb)[10]-v(vra)[10]
  let gper = g0/dv
  echo "G dr=$code vrb-vra=$&dv G=$&g0 G/dV=$&gper"
end

* quad saturation: every input pin and both outputs at vcm +-50 mV
foreach code 10k 20k
  alterparam dr=$code
  reset
  set ovmin = 10
  set satmin = 10
  foreach a -0.05 0.05
    foreach b -0.05 0.05
      foreach c -0.05 0.05
        foreach d -0.05 0.05
          foreach op -0.05 0.05
            foreach on -0.05 0.05
              alter vs1p dc = $a
              alter vs1n dc = $b
              alter vs2p dc = $c
              alter vs2n dc = $d
              alter vhp dc = $op
              alter vhn dc = $on
              op
              foreach dev xm1a xm2a xm3a xm4a xm1b xm2b xm3b xm4b
                let ov = @m.xh.{$dev}.msky130_fd_pr__nfet_01v8[vgs]-@m.xh.{$dev}.msky130_fd_pr__nfet_01v8[vth]
                let sat = @m.xh.{$dev}.msky130_fd_pr__nfet_01v8[vds]-@m.xh.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
                if ov < $ovmin
                  set ovmin = "$&ov"
                  set ovcase = "$dev v1p=$a v1n=$b v2p=$c v2n=$d outp=$op outn=$on"
                end
                if sat < $satmin
                  set satmin = "$&sat"
                  set satcase = "$dev v1p=$a v1n=$b v2p=$c v2n=$d outp=$op outn=$on"
                end
              end
              destroy
            end
          end
        end
      end
    end
  end
  echo "SAT dr=$code min(vgs-vth)=$ovmin at $ovcase"
  echo "SAT dr=$code min(vds-vdsat)=$satmin at $satcase"
end
.endc
.end
