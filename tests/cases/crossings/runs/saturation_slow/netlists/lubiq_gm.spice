* lubiq_gm as extracted
