* two-input NAND for the sizing tests
.SUBCKT zi_mq_nand2_1 A B Y VPHI VPHIB VPWR VGND
XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPA Y A p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPB Y B p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNA Y A m VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB m B n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS zi_mq_nand2_1
