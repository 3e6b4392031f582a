# Levels for the inverter and for the XOR's inputs alone, none for the NAND
[[cell]]
name = "zi_mq_inv_1"
levels = {A = [0.65, 1.13], Y = [0.65, 1.13]}

[[cell]]
name = "zi_mq_xor2_1"
levels = {A = [0.65, 1.13], B = [0.65, 1.13]}

[models]
waveform = [[0, 0], [0.5, 0.5], [1, 1]]
