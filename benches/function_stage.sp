* Lubiq whole circuit with its sequencer, the inputs' common mode held by a driving stage: gain at one fifth of the cutoff after ready

.include ../spice/lubiq_core.spice
.include ../spice/lubiq_seq_drive.spice
.include ../spice/lubiq.spice
.include lubiq_drive.inc
.param code=16 range_1m=0 en_at=0.5u range_at=1

vdd vdd 0 dc {vdd}

* Driving stage: its output common mode follows vcm through its own loop (a
* 5 MHz pole) and takes vcm at one gate, so the pin carries 50 fF and no current.
ecm cm_sense 0 vcm 0 1
rcm cm_sense cm_stage 1k
ccm cm_stage 0 31.8p
cgate vcm 0 50f
vinp inp_s cm_stage dc 0 sin(0 25m 100k)
vinn inn_s cm_stage dc 0 sin(0 -25m 100k)

xip inp inn outp outn bpp bpn vcm code[4] code[3] code[2] code[1] code[0] range_1m en rst_n clk ready vdd 0 lubiq

.meas tran ready_time when v(ready)={vdd/2} rise=1
.meas tran vcm_v avg v(vcm) from=20u to=30u
.meas tran vcm_pp pp v(vcm) from=20u to=30u

.control
set num_threads=1
tran 5n 30u 0 10n
set wr_singlescale
set wr_vecnames
let vin = v(inp_s) - v(inn_s)
let vout = v(outp) - v(outn)
wrdata function_wave vin vout
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
