lubiq_bias start-up and power-down at fast: ff, 85 C, low R and C
.lib bias_corners.sp fast
.temp 85
.param supply=1.98
.include bias_startup_bench.sp
.end
