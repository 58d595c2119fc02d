* lubiq_seq through d_cosim, with kit buffers on its outputs

.subckt lubiq_seq_drive clk rst_n en range_1m bias_en wide hold ready vdd vss

* Input bridges
* The first element of each d_cosim vector is the top bit of the wrapper port.
* A single threshold leaves no input UNKNOWN, which the Verilator shim would drop.
ain [%vd(range_1m vss) %vd(en vss) %vd(rst_n vss) %vd(clk vss)]
+ [din_range din_en din_rst din_clk] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

* Sequencer
* The delay stands for the clock-to-output time of the flops.
aseq [din_range din_en din_rst din_clk] [dout_ready dout_hold dout_wide dout_bias] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/cosim/lubiq_seq.so" delay=0.3n

* Output bridges
aout [dout_ready dout_hold dout_wide dout_bias] [unit_ready unit_hold unit_wide unit_bias]
+ seq_out
.model seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n

* Supply scaling
* The bridges give 0 to 1 V, which is scaled to the local supply so the buffers
* see rail-to-rail inputs at 1.62 and 1.98 V as well.
bready ready_in vss v = v(unit_ready) * v(vdd, vss)
bhold hold_in vss v = v(unit_hold) * v(vdd, vss)
bwide wide_in vss v = v(unit_wide) * v(vdd, vss)
bbias bias_in vss v = v(unit_bias) * v(vdd, vss)

* Output buffers
xbuf_bias bias_in vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf_wide wide_in vss vss vdd vdd wide sky130_fd_sc_hd__buf_2
xbuf_hold hold_in vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbuf_ready ready_in vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends lubiq_seq_drive
