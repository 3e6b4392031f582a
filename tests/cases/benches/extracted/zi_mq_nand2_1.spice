* zi_mq_nand2_1 ports only, for the bench tests
.subckt zi_mq_nand2_1 A B Y VPHI VPHIB VPWR VGND
.ends zi_mq_nand2_1
