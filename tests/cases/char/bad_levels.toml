[[cell]]
name = "zi_mq_inv_1"
levels = {A = [0.62], Y = [0.62, 1.16]}
