lubiq_bias start-up and power-down at slow: ss, -40 C, high R and C
.lib bias_corners.sp slow
.temp -40
.param supply=1.62
.include bias_startup_bench.sp
.end
