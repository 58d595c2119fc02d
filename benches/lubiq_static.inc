* Lubiq core with static controls, 1 kOhm sources and 0.2 pF loads
* The including deck sets the params code, bw_khz, enable and hold_level, and
* the input sources vinp and vinn.

vdd vdd 0 dc {vdd}
ven en_s 0 dc {enable*vdd}
ren en_s en 1k
vwide wide_s 0 dc {bw_khz < 750 ? vdd : 0}
rwide wide_s wide 1k
vhold hold_s 0 dc {hold_level*vdd}
rhold hold_s hold 1k

.include lubiq_pins.inc

xcore inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] wide hold en vdd 0 lubiq_core
