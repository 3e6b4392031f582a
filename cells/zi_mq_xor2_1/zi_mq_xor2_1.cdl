* zi_mq_xor2_1 schematic, MQSERL two-input XOR
* Figure 6 of Performance Analysis of Modified QSERL Circuit, with the
* complements AN and BN made by two MQSERL inverters inside the cell, so
* the cell is two MQSERL stages deep. Every pfet is hvt, because a
* standard stage pfet with its gate at the stated high of 1.11 V still
* conducts at fs 125 C. The complements and the stage's data devices keep
* the widths of the sizing study (benches/sizing.tcl).
.SUBCKT zi_mq_xor2_1 A B Y VPHI VPHIB VPWR VGND
*.PININFO A:I B:I Y:O VPHI:I VPHIB:I VPWR:P VGND:G

* complement of A
XPA1 pa VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPA AN A pa VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNA AN A na VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA1 na VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* complement of B
XPB1 pb VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPB BN B pb VPWR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNB BN B nb VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 nb VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* XOR stage. P1 is two fingers, 0.22 um long to raise its threshold, which
* keeps p higher while Y is held.
XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.22
XP1B p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.22
XM1 q A p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XM2 q B p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XM3 Y AN q VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XM4 Y BN q VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XM6 Y A r VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM8 r B n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM5 Y AN s VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM7 s BN n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
.ENDS zi_mq_xor2_1
