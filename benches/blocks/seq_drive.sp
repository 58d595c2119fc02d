lubiq_seq_drive demo, tt 1.8 V 27 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/lubiq_seq_drive.spice

.param vdd=1.8
.temp 27

* Supply
vdd vdd 0 {vdd}

* Clock, 10 MHz
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 100

* Controls
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 15u {vdd} 15.001u 0)
vrange range_1m 0 pwl(0 0 8u 0 8.001u {vdd})

xdrive clk rst_n en range_1m bias_en wide hold ready vdd 0 lubiq_seq_drive

* Pin loads (estimates)
cbias bias_en 0 20f
cwide wide 0 50f
chold hold 0 50f
cready ready 0 10f

.tran 0.5n 16u

* Edge times at the buffer outputs
.meas tran hold_rise_1 when v(hold)={vdd/2} rise=1
.meas tran wide_rise_1 when v(wide)={vdd/2} rise=1
.meas tran bias_en_rise_1 when v(bias_en)={vdd/2} rise=1
.meas tran hold_fall_1 when v(hold)={vdd/2} fall=1
.meas tran ready_rise_1 when v(ready)={vdd/2} rise=1
.meas tran ready_fall_1 when v(ready)={vdd/2} fall=1
.meas tran hold_rise_2 when v(hold)={vdd/2} rise=2
.meas tran wide_fall_1 when v(wide)={vdd/2} fall=1
.meas tran hold_fall_2 when v(hold)={vdd/2} fall=2
.meas tran ready_rise_2 when v(ready)={vdd/2} rise=2
.meas tran bias_en_fall_1 when v(bias_en)={vdd/2} fall=1
.meas tran ready_fall_2 when v(ready)={vdd/2} fall=2
.meas tran hold_rise_3 when v(hold)={vdd/2} rise=3

* ngspice -b runs the .tran by itself, so a run here would simulate twice.
.control
set num_threads=1
.endc

.end
