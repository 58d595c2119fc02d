lubiq_bias start-up and power-down at ss, -40 C with low R and C
.lib bias_corners.sp slow_low_rc
.temp -40
.param supply=1.62
.include bias_startup_bench.sp
.end
