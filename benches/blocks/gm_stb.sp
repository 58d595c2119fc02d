lubiq_gm loop stability: CMFB and both follower loops, Middlebrook double injection (tt, 1.8 V, 27 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lubiq_gm.spice
.temp 27
.param dr=14k cl=16p

* supplies
vdd vdd 0 1.8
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

* inputs at vcm
e1p v1p 0 vcm 0 1
e1n v1n 0 vcm 0 1
e2p v2p 0 vcm 0 1
e2n v2n 0 vcm 0 1

iib ib 0 5u
xg v1p v1n v2p v2n outp outn vra vrb vcm cmo cmi fay fag fby fbg ib en enb vdd 0 lubiq_gm
cp outp 0 {cl}
cn outn 0 {cl}

* Each break gets a series source (v(loop input) - v(loop output) = vs) and a
* shunt current into the loop output. Run 1 drives the voltage, run 2 the current.
* Tv = -v(out)/v(in) from run 1, Ti = (1 - j)/j from run 2 with j the probe
* current into the loop input, T = (Tv*Ti - 1)/(Tv + Ti + 2).
vpcm cmi cmo dc 0 ac 0
ipcm 0 cmo dc 0 ac 0
vpfa fag fay dc 0 ac 0
ipfa 0 fay dc 0 ac 0
vpfb fbg fby dc 0 ac 0
ipfb 0 fby dc 0 ac 0

.control
set num_threads=1
foreach cload 16p 8p
  foreach code 10k 20k
    alterparam cl=$cload
    alterparam dr=$code
    reset

    * CMFB loop
    alter vpcm acmag=1
    ac dec 20 100 1g
    set run1 = $curplot
    alter vpcm acmag=0
    alter ipcm acmag=1
    ac dec 20 100 1g
    alter ipcm acmag=0
    let tv = -{$run1}.v(cmo)/{$run1}.v(cmi)
    let j = -i(vpcm)
    let ti = (1-j)/j
    let t = (tv*ti-1)/(tv+ti+2)
    let tmag = mag(t)
    let tphase = 180*cph(t)/pi
    meas ac ugf when tmag=1 fall=1
    meas ac phu find tphase when tmag=1 fall=1
    let pm = 180+phu
    let t0 = db(tmag[0])
    echo "STB cm dr=$code cl=$cload T0_dB=$&t0 UGF=$&ugf PM=$&pm"

    * Va follower loop
    alter vpfa acmag=1
    ac dec 20 100 1g
    set run1 = $curplot
    alter vpfa acmag=0
    alter ipfa acmag=1
    ac dec 20 100 1g
    alter ipfa acmag=0
    let tv = -{$run1}.v(fay)/{$run1}.v(fag)
    let j = -i(vpfa)
    let ti = (1-j)/j
    let t = (tv*ti-1)/(tv+ti+2)
    let tmag = mag(t)
    let tphase = 180*cph(t)/pi
    meas ac ugf when tmag=1 fall=1
    meas ac phu find tphase when tmag=1 fall=1
    let pm = 180+phu
    let t0 = db(tmag[0])
    echo "STB fa dr=$code cl=$cload T0_dB=$&t0 UGF=$&ugf PM=$&pm"

    * Vb follower loop
    alter vpfb acmag=1
    ac dec 20 100 1g
    set run1 = $curplot
    alter vpfb acmag=0
    alter ipfb acmag=1
    ac dec 20 100 1g
    alter ipfb acmag=0
    let tv = -{$run1}.v(fby)/{$run1}.v(fbg)
    let j = -i(vpfb)
    let ti = (1-j)/j
    let t = (tv*ti-1)/(tv+ti+2)
    let tmag = mag(t)
    let tphase = 180*cph(t)/pi
    meas ac ugf when tmag=1 fall=1
    meas ac phu find tphase when tmag=1 fall=1
    let pm = 180+phu
    let t0 = db(tmag[0])
    echo "STB fb dr=$code cl=$cload T0_dB=$&t0 UGF=$&ugf PM=$&pm"
  end
end
.endc
.end
