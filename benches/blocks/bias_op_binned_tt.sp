lubiq_bias operating point on the kit's binned models: tt, 27 C, typical R and C
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27
.param supply=1.8
.include bias_op_bench.sp
.end
