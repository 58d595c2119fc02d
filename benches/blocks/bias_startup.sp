lubiq_bias start-up and power-down at typical: tt, 27 C, typical R and C
.lib bias_corners.sp typical
.temp 27
.param supply=1.8
.include bias_startup_bench.sp
.end
