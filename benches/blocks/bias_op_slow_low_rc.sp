lubiq_bias operating point at ss, -40 C with low R and C
.lib bias_corners.sp slow_low_rc
.temp -40
.param supply=1.62
.include bias_op_bench.sp
.end
