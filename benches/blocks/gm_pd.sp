lubiq_gm power-down leakage (ff, 85 C, 1.98 V)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/xschem/lubiq_gm.spice
.temp 85

* en low, DAC and bias off
vdd vdd 0 1.98
ven en 0 0
venb enb 0 1.98
vra vra 0 0
vrb vrb 0 0
vcm vcm 0 0
iib ib 0 0

xg vcm vcm vcm vcm outp outn vra vrb vcm cmo cmo fay fay fby fby ib en enb vdd 0 lubiq_gm
cp outp 0 16p
cn outn 0 16p

.control
set num_threads=1
* taken from a transient so a failed operating point cannot hide a leak
tran 1u 200u
let ileak = -i(vdd)
meas tran ipd avg ileak from=150u to=200u
print v(ib)[200] v(cmo)[200] v(fay)[200] v(xg.nbias)[200]
.endc
.end
