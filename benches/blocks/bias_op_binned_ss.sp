lubiq_bias operating point on the kit's binned models: ss, -40 C, typical R and C
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.temp -40
.param supply=1.62
.include bias_op_bench.sp
.end
