* lubiq_cap_bp loss: admittance from top to ground, hold low, top at vcm

xbank top vcm wide hold holdb vdd 0 lubiq_cap_bp
.include bank_loss.inc
.end
