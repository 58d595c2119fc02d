lubiq_bias operating point on the kit's binned models: ff, 85 C, typical R and C
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.temp 85
.param supply=1.98
.include bias_op_bench.sp
.end
