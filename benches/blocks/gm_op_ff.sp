lubiq_gm corner operating point and saturation: ff, 85 C, 1.98 V and 1.62 V, vcm 1.25 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/xschem/lubiq_gm.spice
.temp 85
.param dr=14k

* supplies
vdd vdd 0 1.98
vddh vddh 0 1.98
vddd vddd 0 1.98
ven en 0 1.98
venb enb 0 0

* DAC and bias emulation. The bias current scales over corners, so idac is set
* below until the top tap reaches the corner's vcm, and each ib follows at half.
idac vddd isense 10u
vsense isense vcm 0
rtop vcm vrb {20k-dr+1m}
rcode vrb vra {dr}
rbottom vra rep 24k
xrep1 rep rep 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep2 rep rep 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
fib ib 0 vsense 0.5
fibh ibh 0 vsense 0.5

* inputs around vcm
e1p n1p 0 vcm 0 1
e1n n1n 0 vcm 0 1
e2p n2p 0 vcm 0 1
e2n n2n 0 vcm 0 1
vs1p v1p n1p 0
vs1n v1n n1n 0
vs2p v2p n2p 0
vs2n v2n n2n 0

* cell with its own loops closed and 16 pF loads
xop v1p v1n v2p v2n outp outn vra vrb vcm cmo cmo fay fay fby fby ib en enb vdd 0 lubiq_gm
cp outp 0 16p
cn outn 0 16p

* cell with its outputs held, for the quad sweep
xh v1p v1n v2p v2n houtp houtn vra vrb vcm hcmo hcmo hfay hfay hfby hfby ibh en enb vddh 0 lubiq_gm
ehold hold 0 vcm 0 1
vhp houtp hold 0
vhn houtn hold 0

.control
set num_threads=1
foreach supply 1.98 1.62
  alter vdd dc = $supply
  alter vddh dc = $supply
  alter vddd dc = $supply
  alter ven dc = $supply
  foreach code 10k 20k
    alterparam dr=$code
    reset
    alter vdd dc = $supply
    alter vddh dc = $supply
    alter vddd dc = $supply
    alter ven dc = $supply
    dc idac 1u 40u 0.1u
    meas dc iset find i(vsense) when v(vcm)=1.25
    set idac_set = "$&iset"
    alter idac dc = $idac_set
    foreach s vs1p vs1n vs2p vs2n vhp vhn
      alter $s dc = 0
    end
    op
    let idd = -i(vdd)
    let cmoff = (v(outp)+v(outn))/2-v(vcm)
    echo "CORNER vdd=$supply dr=$code idac=$idac_set idd=$&idd cm_offset=$&cmoff"
    print v(vra) v(vrb) v(vcm) v(xop.va) v(xop.vb) v(fay) v(fby) v(outp) v(cmo) v(xop.sense) v(xop.tailp) v(ib)

    * every device meant to conduct in saturation, closed-loop cell
    foreach dev xm1a xm2a xm3a xm4a xm1b xm2b xm3b xm4b xmr1 xmr2 xmr3 xmr4 xmfa xmfb xmsa xmsb xmnb xmt1 xmt2
      let ov = @m.xop.{$dev}.msky130_fd_pr__nfet_01v8[vgs]-@m.xop.{$dev}.msky130_fd_pr__nfet_01v8[vth]
      let sat = @m.xop.{$dev}.msky130_fd_pr__nfet_01v8[vds]-@m.xop.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      if sat < 0
        echo "TRIODE vdd=$supply dr=$code $dev vgs-vth=$&ov vds-vdsat=$&sat"
      end
    end
    foreach dev xmc1 xmc2 xmc3 xmc4
      let sat = @m.xop.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xop.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      if sat < 0
        echo "TRIODE vdd=$supply dr=$code $dev vds-vdsat=$&sat"
      end
    end
    foreach dev xmpb xmpfa xmpfb xmpn xmd1 xmd2 xmd3 xmlp xmln
      let sat = @m.xop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]-@m.xop.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
      if sat < 0
        echo "TRIODE vdd=$supply dr=$code $dev vsd-vdsat=$&sat"
      end
    end
    let loadsat = @m.xop.xmlp.msky130_fd_pr__pfet_01v8_lvt[vds]-@m.xop.xmlp.msky130_fd_pr__pfet_01v8_lvt[vdsat]-0.05
    echo "LOAD vdd=$supply dr=$code vsd-vdsat with the output 50 mV up=$&loadsat"

    * quads with every input pin and both outputs at vcm +-50 mV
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
                    set ovcase = "$dev v1p=$a v1n=$b v2p=$c v2n=$d"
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
    echo "SAT vdd=$supply dr=$code min(vgs-vth)=$ovmin at $ovcase"
    echo "SAT vdd=$supply dr=$code min(vds-vdsat)=$satmin at $satcase"
  end
end
.endc
.end
