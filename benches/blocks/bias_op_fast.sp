lubiq_bias operating point at fast: ff, 85 C, low R and C
.lib bias_corners.sp fast
.temp 85
.param supply=1.98
.include bias_op_bench.sp
.end
