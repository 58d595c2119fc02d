lubiq_bias operating point at ff, 85 C with high R and C
.lib bias_corners.sp fast_high_rc
.temp 85
.param supply=1.62
.include bias_op_bench.sp
.end
