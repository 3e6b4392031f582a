* zi_mq_nand2_1 schematic, MQSERL two-input NAND
* The pfets are hvt for the reason given in the zi_mq_inv_1 schematic.
* Widths from the sizing study (benches/sizing.tcl).
.SUBCKT zi_mq_nand2_1 A B Y VPHI VPHIB VPWR VGND
*.PININFO A:I B:I Y:O VPHI:I VPHIB:I VPWR:P VGND:G
XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPA Y A p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPB Y B p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNA Y A m VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB m B n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS zi_mq_nand2_1
