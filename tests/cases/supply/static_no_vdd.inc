* Static testbench fixture: the supply source left out
ven en_s 0 dc {enable*vdd}
vwide wide_s 0 dc {bw_khz < 750 ? vdd : 0}
vhold hold_s 0 dc {hold_level*vdd}
.include pins.inc
