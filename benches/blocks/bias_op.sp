lubiq_bias operating point at typical: tt, 27 C, typical R and C
.lib bias_corners.sp typical
.temp 27
.param supply=1.8
.include bias_op_bench.sp
.end
