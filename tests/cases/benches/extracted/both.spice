* zi_mq_nand2_1 and its driver in one netlist, for the bench tests
.subckt zi_mq_inv_1 A Y VPHI VPHIB VPWR VGND
.ends zi_mq_inv_1
.subckt zi_mq_nand2_1 A B Y VPHI VPHIB VPWR VGND
.ends zi_mq_nand2_1
