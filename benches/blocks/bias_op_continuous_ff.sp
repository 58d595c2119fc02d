lubiq_bias operating point on the continuous models: ff, 85 C, typical R and C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param supply=1.98
.include bias_op_bench.sp
.end
