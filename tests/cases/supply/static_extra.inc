* Static testbench fixture: the sources of lubiq_static.inc and one more on vdd
vdd vdd 0 dc {vdd}
ven en_s 0 dc {enable*vdd}
vwide wide_s 0 dc {bw_khz < 750 ? vdd : 0}
vhold hold_s 0 dc {hold_level*vdd}
vrange range_s 0 dc {vdd}
.include pins.inc
