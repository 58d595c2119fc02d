lubiq_gm AC: G from the integrator, output sign, output conductance (tt, 1.8 V, 27 C)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lubiq_gm.spice
.temp 27
.param dr=14k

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

* differential drive on input 1, input 2 at vcm
vid vid 0 dc 0 ac 1
e1p v1p vcm vid 0 0.5
e1n v1n vcm vid 0 -0.5
e2p v2p 0 vcm 0 1
e2n v2n 0 vcm 0 1

iib ib 0 5u
xg v1p v1n v2p v2n outp outn vra vrb vcm cmo cmo fay fay fby fby ib en enb vdd 0 lubiq_gm
cp outp 0 16p
cn outn 0 16p

* differential test current for the output conductance
iop 0 outp dc 0 ac 0
ion outn 0 dc 0 ac 0

.control
set num_threads=1
foreach code 10k 14k 20k
  alterparam dr=$code
  reset

  * integrator: vod/vid = G/(s C), so the phase must sit near -90 deg
  ac lin 4 250k 1meg
  let vod = v(outp)-v(outn)
  let gint = mag(vod)*2*pi*frequency*16p
  let phase = 180*cph(vod)/pi
  let g1m = gint[3]
  let ph1m = phase[3]
  echo "INT dr=$code G(1 MHz)=$&g1m phase=$&ph1m"
  set gint = "$&g1m"

  * output conductance of each node, inputs held
  alter vid acmag=0
  alter iop acmag=1
  alter ion acmag=1
  ac lin 1 10 10
  let gout = 1/mag(v(outp))
  let gratio = gout/$gint
  echo "GOUT dr=$code gout=$&gout gout/G=$&gratio"
  alter vid acmag=1
  alter iop acmag=0
  alter ion acmag=0
end
.endc
.end
