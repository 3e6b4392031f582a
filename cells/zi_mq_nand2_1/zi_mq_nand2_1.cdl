* zi_mq_nand2_1 schematic, MQSERL two-input NAND
* Every pfet is hvt, as the sizing study chose. P1 and P1B are two fingers
* of one switch.
* XCY is a load capacitor on Y that holds its level against the coupling of
* the clocks and the inputs. It is one 0.625 x 0.9 um device.
.SUBCKT zi_mq_nand2_1 A B Y VPHI VPHIB VPWR VGND
*.PININFO A:I B:I Y:O VPHI:I VPHIB:I VPWR:P VGND:G
XP1 p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP1B p VPHIB VPHI VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPA Y A p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPB Y B p VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMNA Y A m VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNB m B n VGND sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN1 n VPHI VPHIB VGND sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XCY VGND Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.625 l=0.9
.ENDS zi_mq_nand2_1
