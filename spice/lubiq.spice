* lubiq: the IP top, lubiq_core with its sequencer

.subckt lubiq inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] range_1m en rst_n clk ready vdd vss
xseq clk rst_n en range_1m bias_en wide hold ready vdd vss lubiq_seq_drive
xcore inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] wide hold bias_en vdd vss lubiq_core
.ends lubiq
