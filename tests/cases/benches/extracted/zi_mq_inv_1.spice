* zi_mq_inv_1 ports only, for the bench tests
.subckt zi_mq_inv_1 A Y VPHI VPHIB VPWR VGND
.ends zi_mq_inv_1
