.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.temp 125
.include "zi_mq_inv_1.spice"
