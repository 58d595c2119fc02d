* Lubiq range change while running: 500 kHz range to 1 MHz after ready, gain at 100 kHz after the second ready

.include ../spice/lubiq_core.spice
.include ../spice/lubiq_seq_drive.spice
.include ../spice/lubiq.spice
.include lubiq_tone.inc
.param code=16 range_1m=0 en_at=0.5u range_at=8u

.meas tran ready_drop when v(ready)={vdd/2} fall=1
.meas tran wide_drop when v(xip.wide)={vdd/2} fall=1
.meas tran ready_time when v(ready)={vdd/2} rise=2

.control
set num_threads=1
tran 5n 40u 0 10n
set wr_singlescale
set wr_vecnames
let vin = v(inp_s) - v(inn_s)
let vout = v(outp) - v(outn)
wrdata function_wave vin vout
* Without quit, batch mode runs the analysis a second time.
quit
.endc
.end
