* Lubiq analog supply current with enable low

.include ../spice/lubiq_core.spice
.include ../spice/lubiq_seq_drive.spice
.include lubiq_drive.inc
.param code=31 range_1m=0 en_at=1 range_at=1

* The core and the sequencer drive have supplies of their own, so the core's is read alone.
vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vdd}

vinp inp_s vcm dc 0
vinn inn_s vcm dc 0

xseq clk rst_n en range_1m bias_en wide hold ready vddd 0 lubiq_seq_drive
xcore inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] wide hold bias_en vdda 0 lubiq_core

.meas tran idd avg i(vdda) from=6u to=10u
.meas tran idd_ua param='-idd*1e6'

.control
set num_threads=1
tran 5n 10u 0 10n
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
