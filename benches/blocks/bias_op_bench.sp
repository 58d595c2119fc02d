* lubiq_bias operating point, saturation margins and supply sensitivity, for the bias_op decks
.include ../../build/xschem/lubiq_bias.spice

vdd vdd 0 {supply}
xbias vdd 0 ib1 ib2 ib3 ibd vdd 0 lubiq_bias

* transconductor ib diodes and the DAC's diode
* The DAC diode is 120/8 in two halves, since the binned models have no bin above W=100.
vsense1 vdd load1 0
vsense2 vdd load2 0
vsense3 vdd load3 0
vsensed vdd loadd 0
xload1 ib1 ib1 load1 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 load2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ib3 ib3 load3 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadd1 ibd ibd loadd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xloadd2 ibd ibd loadd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

.control
set num_threads=1

* The switches and the start-up inverter are on or off by design and are not listed.
set pmos = ( mp1 mp2 mp3 mpc1 mpc2 mpc3 mpcb mpn )
set nmos = ( mn1 mn2a mn2b mn2c mn2d mn3 mo1 mo2 mo3 mo4 mo5 mnc2 mn1c mn3c moc1 moc2 moc3 moc4 )
set nmos_standard = ( mbc )

foreach level 1.62 1.8 1.98
  alter vdd dc = $level
  op
  echo
  echo "vdd = $level V: vds, vdsat and vds - vdsat in mV"
  let least = 1e3
  set worst = none

  foreach dev $pmos
    let vds = 1e3*abs(@m.xbias.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = 1e3*abs(@m.xbias.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let margin = floor(vds - vdsat + 0.5)
    echo "  $dev $&vds $&vdsat $&margin"
    if margin < least
      let least = margin
      set worst = $dev
    end
  end
  foreach dev $nmos
    let vds = 1e3*abs(@m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
    let vdsat = 1e3*abs(@m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let margin = floor(vds - vdsat + 0.5)
    echo "  $dev $&vds $&vdsat $&margin"
    if margin < least
      let least = margin
      set worst = $dev
    end
  end
  foreach dev $nmos_standard
    let vds = 1e3*abs(@m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = 1e3*abs(@m.xbias.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    let margin = floor(vds - vdsat + 0.5)
    echo "  $dev $&vds $&vdsat $&margin"
    if margin < least
      let least = margin
      set worst = $dev
    end
  end
  echo "least vds - vdsat = $&least mV ($worst)"

  * nodes and sink currents
  echo "ng = $&v(xbias.ng)  pg = $&v(xbias.pg)  sink = $&v(xbias.sink)  pcas = $&v(xbias.pcas)  ncas = $&v(xbias.ncas)"
  let i_supply = -i(vdd)
  echo "i_ib1 = $&i(vsense1)  i_ib2 = $&i(vsense2)  i_ib3 = $&i(vsense3)  i_ibd = $&i(vsensed)  i_supply = $&i_supply"
end

* sink current change from 1.62 to 1.98 V (plots op1 and op3)
let ib1_supply_pct = 100*(op3.vsense1#branch/op1.vsense1#branch - 1)
let ibd_supply_pct = 100*(op3.vsensed#branch/op1.vsensed#branch - 1)
echo
print ib1_supply_pct ibd_supply_pct
quit
.endc
