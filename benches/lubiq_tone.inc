* IP top with its sequencer, driven as in lubiq_drive.inc, with a 100 kHz tone of 100 mVpp differential around vcm

.include lubiq_drive.inc

vdd vdd 0 dc {vdd}
vinp inp_s vcm dc 0 sin(0 25m 100k)
vinn inn_s vcm dc 0 sin(0 -25m 100k)

xip inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] range_1m en rst_n clk ready vdd 0 lubiq
