* Lubiq whole circuit with its sequencer: gain at one fifth of the cutoff after ready, 500 kHz range, mid code

.include ../spice/lubiq_core.spice
.include ../spice/lubiq_seq_drive.spice
.include ../spice/lubiq.spice
.include lubiq_tone.inc
.param code=16 range_1m=0 en_at=0.5u range_at=1

.meas tran ready_time when v(ready)={vdd/2} rise=1
.meas tran vcm_v avg v(vcm) from=20u to=30u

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
